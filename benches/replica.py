"""Flip level of the replica's weak cell inside rs_wdref, with its bitlines forced by the bench."""

import rsbench
import rsmeas

SPLIT = 0.035                               # the 5/3 split of a column near the freeze at tt
SPAN = 800e-9


def main():
    where = rsbench.corner()
    top, bottom = 0.62 * where.vdd, 0.22 * where.vdd
    lines = [rsbench.includes(where), "vvdd vdd 0 {vdd}", "vvvdd vvdd 0 {vdd}",
             "vwd wd 0 {vdd}", "vwdb wdb 0 0", "vtmr tmr 0 {vdd}", "vwdg wdg 0 0",
             "xref wd wdb tmr wdg frozen vdd vvdd 0 rs_wdref",
             f"vlevel lvl 0 pwl(0 {top:.5g} 2n {top:.5g} {2e-9 + SPAN:.5g} {bottom:.5g})",
             # The pair is forced around the falling level; link and keepers only load the sources.
             f"ebl xref.rbl 0 lvl 0 1", f"vsplit blbx xref.rbl {SPLIT}", "rjoin blbx xref.rblb 1m",
             ".ic " + " ".join(f"v(xref.q{row})={where.vdd if row >= 5 else 0} v(xref.qb{row})={0 if row >= 5 else where.vdd}"
                               for row in range(8)),
             # The run stops at the first point after FROZEN rises, since nothing later is read.
             ".control", "set wr_singlescale", "set wr_vecnames", f"stop when v(frozen) > {where.vdd / 2:.5g}",
             f"tran 50p {2e-9 + SPAN:.5g} 0 0.2n", "wrdata replica.dat v(lvl) v(frozen)", "quit", ".endc"]
    rsbench.ngspice(where, "replica", "\n".join(lines))
    waves = rsbench.read_single(where.folder / "replica.dat", ["lvl", "frozen"])
    time, frozen = waves["frozen"]
    if time[-1] < (2e-9 + SPAN) * (1 - 1e-6) and not frozen[-1] > where.vdd / 2:
        raise rsmeas.MeasureError(f"the run ended at {1e9 * time[-1]:.4g} ns, before the ramp's end, with FROZEN low")
    when = rsmeas.crossing(*waves["frozen"], where.vdd / 2, "rise", 2e-9, 2e-9 + SPAN)
    if when is None:
        raise rsmeas.MeasureError("the replica cell did not flip within the ramp")
    rsbench.figure("flip_level_mv", 1e3 * (rsmeas.level_at(*waves["lvl"], when) + SPLIT / 2))


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"replica: {error}")

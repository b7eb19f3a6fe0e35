"""Power-down release to the first correct read of retained data, with PD released in either clock phase."""

import rsbench
import rsmeas
from rsbench import Cycle

ROW = 9
# Eight cycles cover 140 ns after release, twice the wake-up seen at any corner. A wake-up
# later than that reads as a failure, which is stricter than the limit, and keeps the bench short.
CYCLES = 8


def one_release(where, phase):
    """t_wake in seconds, or None, and the count of word lines opened before RDY."""
    word = rsbench.pattern_word(ROW)
    macro = rsbench.Macro(cycles=[Cycle(ce=1, addr=ROW) for _ in range(CYCLES)])
    release = macro.rise(1) - 5e-9 if phase == "low" else macro.rise(1) + 2e-9
    waves_in = rsbench.pin_waves(macro, initial_pd=1)
    waves_in["PD"] = [(0.0, 1), (release, 0)]
    # The stored words and a Q that holds the complement of the word read after release.
    macro.extra = rsbench.power_down_nodesets(where, macro.trim, prefix="xr.", hold_low=True)
    for bit in range(rsbench.WIDTH):
        one = word >> bit & 1
        macro.extra.append(f".ic v(xr.xio{bit}.qi)={0 if one else where.vdd} v(xr.xio{bit}.qbi)={where.vdd if one else 0}")
    vectors = rsbench.word_nodes() + [f"xr.wl{row}" for row in range(rsbench.ROWS)] + ["xr.sae", "rdy", "xr.vvdd"]
    waves = rsbench.run_macro(where, macro, f"wake_{phase}", vectors, waves=waves_in)

    half = where.vdd / 2
    vvdd = waves["xr.vvdd"]
    drift = abs(rsmeas.level_at(*vvdd, release - 0.5e-9) - vvdd[1][0])
    ready = rsmeas.crossing(*waves["rdy"], half, "rise", release)
    early = sum(rsmeas.crossing(*waves[f"xr.wl{row}"], half, "rise", 0, ready if ready else macro.stop()) is not None
                for row in range(rsbench.ROWS))
    # A Q that already holds the word at release could pass a read that never happened.
    if rsbench.read_word(waves, release, where.vdd) in (word, None):
        return None, early, drift
    for index in range(1, CYCLES):
        start, stop = macro.rise(index), macro.rise(index + 1)
        if start < release or rsmeas.crossing(*waves["xr.sae"], half, "rise", start, stop) is None:
            continue
        if rsbench.read_word(waves, stop - 0.05 * macro.period, where.vdd) != word:
            continue
        edges = [rsmeas.crossing(*waves[f"q{bit}"], half, "rise" if word >> bit & 1 else "fall", start, stop)
                 for bit in range(rsbench.WIDTH)]
        done = max((edge for edge in edges if edge is not None), default=stop)
        return done - release, early, drift
    return None, early, drift


def main():
    where = rsbench.corner()
    worst, early, drift = 0.0, 0, 0.0
    for phase in ("low", "high"):
        seconds, opened, moved = one_release(where, phase)
        rsbench.figure(f"t_wake_{phase}_ns", 1e9 * seconds if seconds is not None else rsmeas.FAIL_TIME_NS)
        worst = max(worst, seconds if seconds is not None else rsmeas.FAIL_TIME_NS * 1e-9)
        early += opened
        drift = max(drift, moved)
    rsbench.figure("wl_before_rdy", early)
    rsbench.figure("vvdd_drift_mv", 1e3 * drift)
    # A level that moved before release was not the settled one, so the figure is void.
    rsbench.figure("t_wake_ns", 1e9 * worst if drift < 2e-3 else rsmeas.FAIL_TIME_NS)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"wakeup: {error}")

"""Write pulse against the crossing time of the written cell, on one column with its control and decoder."""

import rsbench
import rsmeas
from rsbench import Cycle

ROW = 15                                    # the row farthest from the write driver
OTHERS = 15                                 # columns whose load is lumped
PERIOD = 20e-9
WAKE = 5
MAX_STEP = 0.5e-9
# Edges of the load deck: each pin rises in turn, in the order of a cycle, and its charge is
# taken over LOAD_SPAN from LOAD_EDGE before its edge.
LOAD_ORDER = {"pchb": 1e-9, "sae": 3e-9, "wl": 7e-9, "wen": 9e-9, "clk": 11e-9}
LOAD_SPAN, LOAD_EDGE, LOAD_STOP = 1.9e-9, 50e-12, 13e-9


# LOAD OF THE OTHER COLUMNS

def load_deck(where):
    """One extracted slice and one rs_dio with every control pin on its own source.

    The slice holds row 0 at 1 and writes a 0 into it, so the access gates see their channel and
    the Miller charge of a real write. SAE rises and falls before the row opens."""
    vdd = where.vdd
    lines = [rsbench.includes(where, ["rs_slice", "rs_dio"]), "vvdd vdd 0 {vdd}", "vvvdd vvdd 0 {vdd}"]
    for name, when in LOAD_ORDER.items():
        points = f"0 0 {when:.4g} 0 {when + rsbench.EDGE:.4g} {vdd}"
        if name == "sae":
            points += f" {when + 2e-9:.4g} {vdd} {when + 2e-9 + rsbench.EDGE:.4g} 0"
        lines.append(f"vl_{name} {name} 0 pwl({points})")
    lines += ["vl_din din 0 0", "vl_wd wd 0 0", "vl_wdb wdb 0 {vdd}", "vl_wdg wdg 0 0", "vl_off off 0 0"]
    rows = " ".join(["wl"] + ["off"] * (rsbench.ROWS - 1))
    lines += [f"xs0 {rows} pchb wd wdb wdg wen sae din sao saob vdd vvdd 0 rs_slice",
              "xio0 clk off dinx vdd vdd q vdd 0 rs_dio"]
    lines += cell_states(where, {row: 1 for row in range(rsbench.ROWS)})
    names = list(LOAD_ORDER)
    wanted = " ".join(f"i(vl_{name})" for name in names)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {wanted}",
              f"tran 5p {LOAD_STOP:.4g} 0 10p", f"wrdata loads.dat {wanted}", "quit", ".endc"]
    return "\n".join(lines), names


def other_loads(where):
    """Capacitance that one more column puts on each control line (F), from the charge each
    pin's source delivers over its rise, divided by the swing."""
    deck, names = load_deck(where)
    rsbench.ngspice(where, "loads", deck)
    waves = rsbench.read_single(where.folder / "loads.dat", names, LOAD_STOP)
    loads = {}
    for name, when in LOAD_ORDER.items():
        time, current = waves[name]
        drawn = rsmeas.charge(time, [[-value for value in current]], when - LOAD_EDGE, when - LOAD_EDGE + LOAD_SPAN)
        loads[name] = drawn / where.vdd
    return loads


# COLUMN DECK

def cell_states(where, bits):
    """.ic lines that set each cell of slice xs0 to its bit."""
    states = []
    for row, one in bits.items():
        q, qb = where.cell(0, row, "q"), where.cell(0, row, "qb")
        states.append(f"v({q})={where.vdd if one else 0} v({qb})={0 if one else where.vdd}")
    return [".ic " + " ".join(states[index:index + 4]) for index in range(0, len(states), 4)]


def stimulus():
    """Wake-up, then a 1 written over a 0 and a 0 over a 1 in the same cell, each followed by
    an idle cycle."""
    wake = [Cycle(pd=1)] + [Cycle() for _ in range(WAKE - 1)]
    writes = [Cycle(ce=1, we=1, addr=ROW, data=1), Cycle(), Cycle(ce=1, we=1, addr=ROW, data=0), Cycle()]
    return rsbench.Macro(period=PERIOD, cycles=wake + writes)


def write_cycles(macro):
    return [index for index, cycle in enumerate(macro.cycles) if cycle.ce and cycle.we]


def windows(macro):
    """Each write's clock-high time and 2 ns after it, where the cell flips."""
    return [(macro.rise(index), macro.fall(index) + 2e-9) for index in write_cycles(macro)]


def column_deck(where, macro, loads, analysis):
    vdd = where.vdd
    waves = rsbench.pin_waves(macro, initial_pd=1)
    pins = ["CLK", "CE", "WE", "TM", "A0", "A1", "A2", "A3", "D0", "PD"]
    lines = [rsbench.includes(where, ["rs_slice", "rs_rowdec", "rs_ctrl", "rs_dio"]), ".option klu"]
    # The header is left out: the cells sit on VVDD from a source of their own, and VGOOD is
    # held high, as the header gives it in an active cycle. WDG is held low by the replica's
    # reset outside test cycles, and FROZEN with it.
    lines += ["* SUPPLIES", "vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 1", "vvvdd vvdd 0 {vdd}", "vdrv vdrv 0 {vdd}",
              "vvgood vgood 0 {vdd}", "vwdg wdg 0 0", "vfrozen frozen 0 0"]
    lines.append("* PIN DRIVERS")
    for name in pins:
        lines.append(f"vs_{name.lower()} s_{name.lower()} 0 {rsbench._pwl(waves[name], vdd)}")
        lines.append(f"xb_{name.lower()} s_{name.lower()} 0 0 vdrv vdrv {name.lower()} sky130_fd_sc_hd__buf_2")
    lines.append("* OUTPUT LOADS")
    lines += ["xl_q0 q0 0 0 vdrv vdrv ql0 sky130_fd_sc_hd__buf_2", "cl_q0 q0 0 10f",
              "xl_rdy rdy 0 0 vdrv vdrv rdyl sky130_fd_sc_hd__buf_2", "xl_tok tok 0 0 vdrv vdrv tokl sky130_fd_sc_hd__buf_2"]
    rows = " ".join(f"wl{row}" for row in range(rsbench.ROWS))
    lines += ["* CONTROL, DECODE, ONE COLUMN AND ITS DATA",
              "xctrl clk ce we tm a0 a1 a2 a3 pd vgood wlrep frozen al0 al1 al2 al3 wlen tmr pchb sae wen wd wdb rdy tok vdd 0 rs_ctrl",
              f"xdec al0 al1 al2 al3 wlen tmr {rows} wlrep vdd 0 rs_rowdec",
              f"xs0 {rows} pchb wd wdb wdg wen sae din0 sao0 saob0 vdd vvdd 0 rs_slice",
              "xio0 clk d0 din0 sao0 saob0 q0 vdd 0 rs_dio"]
    # The other columns and their rs_dio, as the capacitance that the load deck measured on one.
    lines.append("* OTHER COLUMNS")
    for row in range(rsbench.ROWS):
        lines.append(f"cother_wl{row} wl{row} 0 {OTHERS * loads['wl']:.4g}")
    for name in ("pchb", "sae", "wen", "clk"):
        lines.append(f"cother_{name} {name} 0 {OTHERS * loads[name]:.4g}")
    lines += cell_states(where, {row: row % 2 for row in range(rsbench.ROWS - 1)} | {ROW: 0})
    lines += rsbench.step_bound(windows(macro), rsbench.DECISION_STEP, rsbench.step_scale())
    lines.append(analysis)
    return "\n".join(lines)


def run_column(where, macro, loads):
    q, qb = where.cell(0, ROW, "q"), where.cell(0, ROW, "qb")
    names = [f"wl{ROW}", "wen", "pchb", q, qb]
    wanted = " ".join(f"v({name})" for name in names)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {wanted}",
               f"tran 5p {macro.stop():.6g} 0 {MAX_STEP * rsbench.step_scale():.4g}", f"wrdata write.dat {wanted}",
               "quit", ".endc"]
    rsbench.ngspice(where, "write", column_deck(where, macro, loads, "\n".join(control)))
    waves = rsbench.read_single(where.folder / "write.dat", names, macro.stop())
    rsbench.check_steps(waves[names[0]][0], windows(macro), rsbench.DECISION_STEP, rsbench.step_scale(), "a write")
    return waves, waves[q], waves[qb]


# MAIN

def main():
    where = rsbench.corner()
    vdd = where.vdd
    loads = other_loads(where)
    for name, value in loads.items():
        rsbench.figure(f"load_{name}_ff", 1e15 * value)

    macro = stimulus()
    waves, q, qb = run_column(where, macro, loads)
    worst, wrong = None, 0
    for index in write_cycles(macro):
        written = macro.cycles[index].data & 1
        start, stop = macro.rise(index), macro.rise(index + 1)
        pulse = rsmeas.pulse_width(*waves[f"wl{ROW}"], vdd / 2, start, stop)
        cross = rsmeas.write_cross(q[0], q[1], qb[1], written, start, stop)
        held = rsmeas.level_at(*q, stop - 0.05 * PERIOD)
        if not (held > 0.8 * vdd if written else held < 0.2 * vdd):
            wrong += 1
            cross = None
        fraction = rsmeas.cross_fraction(pulse, cross)
        label = f"write{written}"
        if pulse is not None:
            rsbench.figure(f"{label}_pulse_ns", 1e9 * (pulse[1] - pulse[0]))
        if pulse is not None and cross is not None:
            rsbench.figure(f"{label}_cross_ns", 1e9 * (cross - pulse[0]))
        rsbench.figure(f"{label}_cross_fraction", fraction)
        if worst is None or fraction > worst[0]:
            worst = (fraction, pulse, cross)

    fraction, pulse, cross = worst
    rsbench.figure("wrong_writes", wrong)
    rsbench.figure("pulse_ns", 1e9 * (pulse[1] - pulse[0]) if pulse is not None else 0.0)
    rsbench.figure("cross_ns", 1e9 * (cross - pulse[0]) if pulse is not None and cross is not None else rsmeas.FAIL_TIME_NS)
    rsbench.figure("cross_fraction", fraction)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"write_pulse: {error}")

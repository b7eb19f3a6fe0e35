"""Retention current of header, array and replica column at the default code, and the settled level at every code."""

import functools
import math
import re

import rsbench
import rsmeas

DEFAULT = 0b100


def code_control(where, hold_low):
    """Control lines that print VVDD and the undecided count at the operating point.

    ngspice applies .ic only in a transient's operating point, so the held repeat takes a short
    transient. The first try takes a plain operating point, which spares that transient's 4 s.
    """
    control = [".control", f"save v(vvdd) {rsbench.cell_vectors(where)}"]
    if hold_low:
        control += ["tran 1n 2n", "let level = v(vvdd)[0]", "echo level = $&level"] + rsbench.undecided_lines(where)
    else:
        control += ["op", "let level = v(vvdd)", "echo level = $&level"] + rsbench.undecided_lines(where, transient=False)
    return control + ["quit", ".endc"]


def code_level(where, code, load):
    """VVDD at the DC operating point of header and array at one code. VVDD is seeded from the
    header's own point with load (ohm) in place of the array."""
    control = functools.partial(code_control, where)
    return read_level(rsbench.power_down_run(where, code, f"code{code}", control, load=load), code)


def read_level(text, code):
    """The level printed by code_level, failing a point that left any cell undecided."""
    level = re.findall(r"(?m)^level = (\S+)$", text)
    if len(level) != 1:
        raise rsmeas.MeasureError(f"code {code} printed no level")
    try:
        value = float(level[0])
    except ValueError:
        value = math.nan
    if not 0 < value < 2:
        raise rsmeas.MeasureError(f"code {code}: the level reads {level[0]}")
    if rsbench.read_undecided(text):
        raise rsmeas.MeasureError(f"code {code}: the operating point left cells metastable")
    return value


def main():
    where = rsbench.corner()

    # DEFAULT CODE
    # Its level is the operating point that starts the settling check.
    point = rsbench.settled_array(where, DEFAULT)
    rsbench.figure("vvdd_ret_v", point.vvdd)
    rsbench.figure("vvdd_slope_mv_per_ms", point.slope)
    rsbench.figure("i_ret_na", 1e9 * point.current if point.ok else 1e6)
    rsbench.figure("i_ret_wdref_na", 1e9 * point.drawn["vwdref"])
    if point.undecided:
        raise rsmeas.MeasureError(f"code {DEFAULT}: the operating point left cells metastable")

    # EVERY CODE
    # The array's draw at the default code, as a resistor, stands for it in the header's own
    # point that seeds VVDD at the other codes. Seeded from the header on 1 Gohm, VVDD started
    # up to 0.2 V high, and at fs_hot five of the seven points fell back to gmin stepping or
    # left every cell metastable and were taken again with the low nodes held (doc/ci_time.md).
    load = point.vvdd / point.drawn["vvddm"] if point.drawn["vvddm"] > 0 else 1e9
    codes = [point.start if code == DEFAULT else code_level(where, code, load) for code in range(8)]
    for code, level in enumerate(codes):
        rsbench.figure(f"vvdd_code{code}_v", level)
    steps = [high - low for low, high in zip(codes, codes[1:])]
    rsbench.figure("vvdd_step_min_mv", 1e3 * min(steps))
    rsbench.figure("vvdd_range_mv", 1e3 * (codes[-1] - codes[0]))


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"retention: {error}")

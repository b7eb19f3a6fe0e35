"""Retention current of header and array at the default code, and the settled level at every code."""

import re

import rsbench
import rsmeas

DEFAULT = 0b100


def levels(where):
    """VVDD from a DC operating point at each of the eight codes, in code order."""
    control = [".control"]
    for code in range(8):
        control += [f"alter vs_trim{bit} dc = {where.vdd * (code >> bit & 1)}" for bit in range(3)]
        control += ["op", f"echo code{code}_v = $&v(vvdd)"]
    control += ["quit", ".endc"]
    nodesets = rsbench.cell_nodesets("", 0.6) + [".nodeset v(vvdd)=0.6"]
    text = rsbench.ngspice(where, "codes", rsbench.array_deck(where, 0, analysis="\n".join(nodesets + control)))
    found = dict((int(code), float(value)) for code, value in re.findall(r"(?m)^code(\d)_v = (\S+)", text))
    if sorted(found) != list(range(8)):
        raise rsmeas.MeasureError("the level of some code was not printed")
    return [found[code] for code in range(8)]


def main():
    where = rsbench.corner()
    vvdd, current, slope, ok = rsbench.settled_array(where, DEFAULT)
    rsbench.figure("vvdd_ret_v", vvdd)
    rsbench.figure("vvdd_slope_mv_per_ms", slope)
    rsbench.figure("i_ret_na", 1e9 * current if ok else 1e6)

    codes = levels(where)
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

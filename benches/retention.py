"""Retention current of header and array at the default code, and the settled level at every code."""

import re

import rsbench
import rsmeas

DEFAULT = 0b100


def levels(where):
    """VVDD from a DC operating point of header and array at each of the eight codes, in code order."""
    found = []
    for code in range(8):
        # The operating point of a transient holds each cell's low node by .ic, which a plain
        # op does not, so the level is read at its first point.
        analysis = rsbench.power_down_nodesets(where, code, hold_low=True) + [
            ".control", "tran 1n 2n", "let level = v(vvdd)[0]", f"let q = v({where.cell(0, 0, 'q')})[0]", f"let qb = v({where.cell(0, 0, 'qb')})[0]",
            "echo level = $&level", "echo split = $&q $&qb", "quit", ".endc"]
        text = rsbench.ngspice(where, f"code{code}", rsbench.array_deck(where, code, analysis="\n".join(analysis)))
        level = re.findall(r"(?m)^level = (\S+)$", text)
        split = re.findall(r"(?m)^split = (\S+) (\S+)$", text)
        if len(level) != 1 or len(split) != 1:
            raise rsmeas.MeasureError(f"code {code} printed no level")
        if abs(float(split[0][0]) - float(split[0][1])) < 0.5 * float(level[0]):
            raise rsmeas.MeasureError(f"code {code}: the operating point left the cells metastable")
        found.append(float(level[0]))
    return found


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

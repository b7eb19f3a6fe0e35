"""Retention level reached from power-up with PD held high, against entry from active."""

import re

import rsbench
import rsmeas

# The clamp's reference takes up to 0.35 ms to rise at cold corners.
RAMP = 10e-6
STOP = 3e-3
GRID = 100e-9


def ramp_grid():
    """A breakpoint every GRID through the ramp and as long again after it.

    A largest step as long as the ramp itself left the bias chain's nodes without a Newton
    solution at tt (gear) and fs_hot (trapezoidal); with these breakpoints both converge.
    """
    corners = [f"{index * GRID:.4g} {index % 2}" for index in range(int(2 * RAMP / GRID) + 1)]
    lines = ["vgrid grid 0 pwl("] + ["+ " + " ".join(corners[at:at + 8]) for at in range(0, len(corners), 8)]
    return lines + ["+ )", "rgrid grid 0 1meg"]


def undecided_count(where):
    """Control lines that count the cells whose nodes end less than 0.1 V apart."""
    lines = ["let last = length(time) - 1", "let undecided = 0"]
    for bit in range(rsbench.WIDTH):
        for row in range(rsbench.ROWS):
            q, qb = where.cell(bit, row, "q"), where.cell(bit, row, "qb")
            lines.append(f"let undecided = undecided + (abs(v({q})[last] - v({qb})[last]) lt 0.1)")
    return lines + ["print undecided"]


def main():
    where = rsbench.corner()
    # Power-up from 0 V with every node discharged: no operating point, so a dead state shows.
    # Gear's damping holds a cell at its metastable point once the step is long, so trapezoidal
    # steps are used.
    control = ramp_grid() + [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
                             f"tran {STOP / 3000:.4g} {STOP:.4g} 0 {STOP / 300:.4g} uic", "wrdata startup.dat v(vvdd)"]
    control += undecided_count(where) + ["quit", ".endc"]
    text = rsbench.ngspice(where, "startup", rsbench.array_deck(where, analysis="\n".join(control), ramp=RAMP))
    found = re.search(r"(?m)^undecided = (\S+)$", text)
    if not found:
        raise rsmeas.MeasureError("the power-up run printed no count of undecided cells")
    undecided = round(float(found[1]))
    time, vvdd = rsbench.read_single(where.folder / "startup.dat", ["vvdd"], STOP)["vvdd"]
    up_ok, up_slope = rsmeas.settled(time, vvdd, STOP / 4, 1.0)
    powered = vvdd[-1]

    entered, _, slope, ok = rsbench.settled_array(where)
    rsbench.figure("vvdd_powerup_v", powered)
    rsbench.figure("vvdd_entry_v", entered)
    rsbench.figure("powerup_slope_mv_per_ms", up_slope)
    rsbench.figure("undecided_cells", undecided)
    rsbench.figure("vret_split_mv", 1e3 * abs(powered - entered) if up_ok and ok else 1e3)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"startup: {error}")

"""Retention level reached from power-up with PD held high, against entry from active."""

import rsbench
import rsmeas

# The clamp's reference takes up to 0.35 ms to rise at cold corners.
RAMP = 10e-6
STOP = 3e-3


def main():
    where = rsbench.corner()
    # Power-up from 0 V with every node discharged: no operating point, so a dead state shows.
    # Trapezoidal steps stall on the clamp's long-channel bias chain during the ramp at fs_hot.
    control = [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames", f"tran {STOP / 3000:.4g} {STOP:.4g} 0 {STOP / 300:.4g} uic",
               "wrdata startup.dat v(vvdd)", "quit", ".endc"]
    rsbench.ngspice(where, "startup", rsbench.array_deck(where, analysis="\n".join(control), ramp=RAMP))
    time, vvdd = rsbench.read_single(where.folder / "startup.dat", ["vvdd"], STOP)["vvdd"]
    up_ok, up_slope = rsmeas.settled(time, vvdd, STOP / 4, 1.0)
    powered = vvdd[-1]

    entered, _, slope, ok = rsbench.settled_array(where)
    rsbench.figure("vvdd_powerup_v", powered)
    rsbench.figure("vvdd_entry_v", entered)
    rsbench.figure("powerup_slope_mv_per_ms", up_slope)
    rsbench.figure("vret_split_mv", 1e3 * abs(powered - entered) if up_ok and ok else 1e3)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"startup: {error}")

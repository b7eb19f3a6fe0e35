"""Hold SNM of a nominal cell at the settled retention level of the default code."""

import rsbench
import rsmeas


def main():
    where = rsbench.corner()
    point = rsbench.settled_array(where)
    rsbench.figure("vvdd_ret_v", point.vvdd)
    rsbench.figure("vvdd_slope_mv_per_ms", point.slope)
    snm = rsbench.butterfly_snm(where, 1, False, point.vvdd, nominal=True, tag="hold")[0]
    rsbench.figure("hold_snm_mv", 1e3 * snm if point.ok else 0.0)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"hold: {error}")

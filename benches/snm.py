"""Read SNM of four separately drawn cells, and of the nominal cell at the same corner."""

import rsbench
import rsmeas

where = rsbench.corner()
try:
    drawn, nominal = rsbench.butterfly_snm_with_nominal(where, 4, where.vdd)
except rsmeas.MeasureError as error:
    raise SystemExit(f"snm: {error}")

worst = min(drawn)
nominal = nominal[0]
rsbench.figure("read_snm_mv", 1e3 * worst)
rsbench.figure("read_snm_nominal_mv", 1e3 * nominal)
rsbench.figure("read_snm_fraction", worst / nominal if nominal > 0 else 0.0)

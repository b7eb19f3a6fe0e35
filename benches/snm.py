"""Read SNM of four separately drawn cells, and of the nominal cell at the same corner."""

import rsbench
import rsmeas

where = rsbench.corner()
try:
    drawn = rsbench.butterfly_snm(where, 4, True, where.vdd, tag="drawn")
    nominal = rsbench.butterfly_snm(where, 1, True, where.vdd, nominal=True, tag="nominal")[0]
except rsmeas.MeasureError as error:
    raise SystemExit(f"snm: {error}")

worst = min(drawn)
rsbench.figure("read_snm_mv", 1e3 * worst)
rsbench.figure("read_snm_nominal_mv", 1e3 * nominal)
rsbench.figure("read_snm_fraction", worst / nominal if nominal > 0 else 0.0)

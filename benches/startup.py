"""Retention level reached from power-up with PD held high, against entry from active."""

import re

import rsbench
import rsmeas

# The clamp's reference takes up to 0.35 ms to rise at cold corners.
RAMP = 10e-6
STOP = 3e-3
BOUNDS = [(0.0, 2 * RAMP, 10e-9), (2 * RAMP, 0.5e-3, 250e-9)]     # (start, stop, largest step)
# Devices whose threshold shifts show the draw: (slice, row, device) in three cells, and the header's input.
DRAWN_CELLS = [(0, 0, "xmpdl"), (7, 9, "xmaxl"), (15, 15, "xmpur")]
DRAWN_HEADER = "xhdr.xmpdin.msky130_fd_pr__nfet_01v8"
# A cell device in the flat extraction, found by its type, gate and channel nets.
ROLES = {"xmpdl": ("nfet", "{cell}_qb", {"{cell}_q", "vss"}), "xmaxl": ("nfet", "wl{row}", {"bl", "{cell}_q"}),
         "xmpur": ("pfet", "{cell}_q", {"{cell}_qb", "vvdd"})}


def ramp_bound():
    """Step bound through the ramp and the rise of VVDD after it.

    A largest step as long as the ramp itself left the bias chain's nodes without a Newton
    solution at tt (gear) and fs_hot (trapezoidal). The cells take their states by mismatch
    while VVDD climbs over the first 0.4 ms, and a long trapezoidal step there can leave a cell
    at its metastable point (17 of 256 at ff_hot when the bound ended at 20 us), so the bound
    runs on to 0.5 ms.
    """
    return rsbench.step_bound(BOUNDS, BOUNDS[0][2])


def drawn(where):
    """Model names of the devices in DRAWN_CELLS and DRAWN_HEADER, in the schematic or the extracted slice."""
    names = [DRAWN_HEADER]
    extracted = re.findall(r"(?m)^(X\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__([np]fet)_01v8 ", where.netlist.read_text()) if where.flat else []
    for bit, row, device in DRAWN_CELLS:
        kind = "pfet" if device == "xmpur" else "nfet"
        if not where.flat:
            names.append(f"xs{bit}.xc{row}.{device}.msky130_fd_pr__{kind}_01v8")
            continue
        role, gate, channel = ROLES[device]
        gate = gate.format(cell=f"xc{row}", row=row)
        channel = {net.format(cell=f"xc{row}") for net in channel}
        found = [name for name, drain, g, source, k in extracted
                 if k == role and g.lower() == gate and {drain.lower(), source.lower()} == channel]
        if not found:
            raise rsmeas.MeasureError(f"the extracted slice has no {device} in row {row}")
        names.append(f"xs{bit}.{found[0].lower()}.msky130_fd_pr__{kind}_01v8")
    return names


def draw_lines(where):
    return [f"print @m.{device}[delvto]" for device in drawn(where)]


def device_draws(where, text):
    """Threshold shifts of the drawn devices, printed by draw_lines, from a run's log."""
    found = dict(re.findall(r"(?m)^@m\.(\S+)\[delvto\] = (\S+)$", text))
    devices = drawn(where)
    missing = [device for device in devices if device not in found]
    if missing:
        raise rsmeas.MeasureError(f"the run printed no threshold shift of {', '.join(missing)}")
    try:
        return {device: float(found[device]) for device in devices}
    except ValueError as error:
        raise rsmeas.MeasureError(f"a threshold shift does not read as a number: {error}") from None


def main():
    where = rsbench.corner()

    # POWER-UP
    # Every supply rises from 0 V with every node discharged and no operating point, so a dead
    # state shows. Gear's damping holds a cell at its metastable point once the step is long,
    # so trapezoidal steps are used.
    control = ramp_bound() + [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
                             f"save v(vvdd) {rsbench.cell_vectors(where)}",
                             f"tran {STOP / 3000:.4g} {STOP:.4g} 0 {STOP / 300:.4g} uic", "wrdata startup.dat v(vvdd)"]
    control += rsbench.undecided_lines(where) + rsbench.word_lines(where) + draw_lines(where) + ["quit", ".endc"]
    text = rsbench.ngspice(where, "startup", rsbench.array_deck(where, analysis="\n".join(control), ramp=RAMP, mismatch=True, klu=True))
    undecided = rsbench.read_undecided(text)
    time, vvdd = rsbench.read_single(where.folder / "startup.dat", ["vvdd"], STOP)["vvdd"]
    rsbench.check_steps(time, BOUNDS, BOUNDS[0][2], span="the power-up")
    up_ok, up_slope = rsmeas.settled(time, vvdd, STOP / 4, 1.0)
    powered = vvdd[-1]

    # ENTRY FROM ACTIVE
    # The entry stores the words that the power-up left, so both runs hold the same devices in
    # the same states. With mismatch a cell's leakage depends on its state, and another pattern
    # moves VVDD by itself.
    words = rsbench.read_words(text)
    # The low nodes are held from the start here. Unheld, a mismatched cell at fs_hot settled
    # into the other state, decided, so no undecided count sent the run to the held repeat.
    entry = rsbench.settled_array(where, mismatch=True, words=lambda row: words[row], probes=rsbench.word_lines(where) + draw_lines(where),
                                  holds=(True,))
    if rsbench.read_words(entry.text) != words:
        raise rsmeas.MeasureError("the entry run lost the words that the power-up left")
    if device_draws(where, text) != device_draws(where, entry.text):
        raise rsmeas.MeasureError("the power-up and entry runs drew different devices")
    entered, slope, ok, entry_undecided = entry.vvdd, entry.slope, entry.ok, entry.undecided

    rsbench.figure("vvdd_powerup_v", powered)
    rsbench.figure("vvdd_entry_v", entered)
    rsbench.figure("powerup_slope_mv_per_ms", up_slope)
    rsbench.figure("entry_slope_mv_per_ms", slope)
    rsbench.figure("undecided_cells", undecided)
    rsbench.figure("entry_undecided_cells", entry_undecided)
    good = up_ok and ok and undecided == 0 and entry_undecided == 0
    rsbench.figure("vret_split_mv", 1e3 * abs(powered - entered) if good else 1e3)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"startup: {error}")

"""Weak-detect screen on one array column and rs_wdref, with the rest of the array on the header.

With --screen FRACTION the bridge is set to that fraction of the nominal read SNM and only the
5/3 screen runs (the 75% stretch screen).
"""

import argparse
import numpy as np

import rsbench
import rsmeas
from function import bridge_for

BRIDGE_ROW = 6
HALF = range(8)
COPIES = 15                                 # nominal columns that x0 stands for
PERIOD = 20e-9
TEST_HIGH = 120e-9                          # clock high time of the long test cycle
SHORT_HIGH = 4e-9                           # too short for any corner to reach the freeze
FLIP_SETTLE = 1e-9
# Spans after a test cycle's rising edge where the step is bounded to RAMP_STEP only, from the
# screen bench at each corner: from 2 ns after the rows open, once the level has settled, to 2 ns
# before the ramp comes within 40 mV of the half-SNM cell's flip level, taken with the earlier
# 160/0.15 start pull-up; the ramp now gets there 3 to 5 ns later, so the spans end early. The level moves a few
# mV/ns there and no cell is near its flip level. Every run checks that the rows opened
# ROWS_SETTLE before the span and that the level stayed LEVEL_MARGIN above the bridged cell's
# flip level through it. At sf_cold the level settles 16 mV above that flip level as the rows
# open, so the whole pulse keeps the fine bound there, as at any corner not listed. The ramp's
# start steps WDG up inside the span (67 mV at tt with the 208/0.2 start pull-up, 47 mV with the
# earlier 160/0.15): with the earlier one a free step of 0.5 ns put that step 20 mV high and the
# freeze 2.9 ns late at tt, and RAMP_STEP moves the freeze by 0.2 ns at tt and 0.3 ns at
# fs_hot, with the frozen level unchanged to 0.01 mV.
RAMP_SPAN = {"tt": (7.0e-9, 26.0e-9), "ss_cold": (7.5e-9, 29.5e-9), "ff_hot": (5.5e-9, 36.0e-9), "fs_hot": (8.0e-9, 59.0e-9)}
RAMP_STEP = 100e-12
ROWS_SETTLE = 1e-9
LEVEL_MARGIN = 25e-3
MAX_STEP = 2e-9                             # outside the bounded spans
PULSE_STEP = 40e-12                         # test pulses, finer than the macro's
# Where the long test pulse ends (TMR falls) after the rising edge in this bench, from its own
# runs (clock_high_min_ns), which end it 1.5 to 11 ns before the function bench does. The step
# bound covers the pulse up to PULSE_AFTER past it, and every run checks that TMR fell and every
# saved cell flipped inside the bound. Another corner takes the function bench's span.
PULSE_END = {"tt": 51.3e-9, "ss_cold": 57.1e-9, "ff_hot": 52.7e-9, "sf_cold": 37.0e-9, "fs_hot": 103.4e-9}
PULSE_AFTER = 2e-9
# Both bitlines of the bridged slice, of the nominal column that stands for the other 15 and of
# the replica column, and WDG, whose copy on x0 is the same node behind a 0 V sense source.
LINE_NODES = ["xcol.bl", "xcol.blb", "bl0", "blb0", "xref.rbl", "xref.rblb", "wdg"]


# MEASUREMENTS

def first_flip(time, level, node, start, stop, supply):
    """Level at which a cell holding 1 flips: the ramped level where its q first falls below half supply."""
    when = rsmeas.crossing(time, node, supply / 2, "fall", start, stop)
    if when is None:
        raise rsmeas.MeasureError("the cell did not flip within the ramp")
    return rsmeas.level_at(time, level, when)


def window_position(level, nominal_edge, half_edge):
    """Where a level sits in the test window, 0% at the nominal edge and 100% at the half-SNM edge."""
    if not half_edge > nominal_edge:
        raise rsmeas.MeasureError(f"the window is empty: nominal edge {nominal_edge:.4g} V, half-SNM edge {half_edge:.4g} V")
    return 100 * (level - nominal_edge) / (half_edge - nominal_edge)


def overshoot(time, level, frozen, stop):
    """Fall of a level from the time FROZEN rises to its lowest point before stop."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if not time[0] <= frozen < stop <= time[-1]:
        raise rsmeas.MeasureError("the overshoot window lies outside the run")
    inside = (time > frozen) & (time < stop)
    start = rsmeas.level_at(time, level, frozen)
    lowest = min([start] + list(level[inside]))
    return start - lowest, lowest


def step(time, first, second, when, settle):
    """Change of first - second across an event at when, from settle before to settle after."""
    before = rsmeas.level_at(time, first, when - settle) - rsmeas.level_at(time, second, when - settle)
    after = rsmeas.level_at(time, first, when + settle) - rsmeas.level_at(time, second, when + settle)
    return after - before


def flip_counts(states, pattern, vdd, bridged):
    """Flips of the bridged cell and of every other cell, from the q levels after a test.

    states maps a cell to its q level, pattern maps it to the bit it held. A level between
    the rails counts as a flip, since the cell then holds no data."""
    if set(states) != set(pattern):
        raise rsmeas.MeasureError("the saved cell states do not match the pattern")
    flagged, others = 0, 0
    for cell, level in states.items():
        flipped = not (level > 0.8 * vdd if pattern[cell] else level < 0.2 * vdd)
        if cell == bridged:
            flagged += flipped
        else:
            others += flipped
    return flagged, others


# STIMULUS

class Timeline:
    """Clock edges and pin levels of a run: idle cycles after a short PD pulse, then test cycles."""

    def __init__(self, tests):
        self.events, self.clock, self.tests = [], [(0.0, 0)], []
        when = 10e-9
        self.events.append((0.0, {"PD": 1, "CE": 0, "WE": 0, "TM": 0}))
        self.events.append((2e-9, {"PD": 0}))
        for _ in range(4):
            when = self._cycle(when, PERIOD / 2, {"CE": 0, "TM": 0})
        for high in tests:
            self.tests.append((when, high))
            when = self._cycle(when, high, {"CE": 1, "TM": 1})
            when = self._cycle(when, PERIOD / 2, {"CE": 0, "TM": 0})
        self.stop = when

    def _cycle(self, rise, high, levels):
        self.events.append((rise - PERIOD / 4, levels))
        self.clock += [(rise, 1), (rise + high, 0)]
        return rise + high + PERIOD / 2

    def waves(self):
        waves = {name: [(0.0, 0)] for name in ("PD", "CE", "WE", "TM", "A0", "A1", "A2", "A3")}
        for when, levels in self.events:
            for name, level in levels.items():
                waves[name].append((when, level))
        waves["CLK"] = self.clock
        waves["TRIM0"], waves["TRIM1"], waves["TRIM2"] = [(0.0, 0)], [(0.0, 0)], [(0.0, 1)]
        return waves


# DECKS

LIGHT_COLUMN = """.subckt screen_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PCHB WD WDB WDG VDD VVDD VSS
xc0 BL BLB WL0 VVDD VSS rs_bitcell
xc1 BL BLB WL1 VVDD VSS rs_bitcell
xc2 BL BLB WL2 VVDD VSS rs_bitcell
xc3 BL BLB WL3 VVDD VSS rs_bitcell
xc4 BL BLB WL4 VVDD VSS rs_bitcell
xc5 BL BLB WL5 VVDD VSS rs_bitcell
xc6 BL BLB WL6 VVDD VSS rs_bitcell
xc7 BL BLB WL7 VVDD VSS rs_bitcell
xpre BL BLB PCHB VDD rs_precharge
xwdsw BL BLB WD WDB WDG VDD VSS rs_wdsw
* The write driver, sense amplifier, closed rows and wire of a slice, as measured on rs_slice.
cbl BL VSS 25f
cblb BLB VSS 25f
.ends"""


def cell_names():
    """Every cell of the half in the bridged slice and in the nominal column."""
    return [f"xcol.xc{row}" for row in HALF] + [f"x0.xc{row}" for row in HALF]


def node(where, cell, name):
    """A storage node of one cell; the extracted slice is flat, so its cells' nodes are xc6_q."""
    return f"{cell}_{name}" if where.flat and cell.startswith("xcol.") else f"{cell}.{name}"


def column_deck(where, timeline, zeros, bridge, step, analysis):
    lines = [rsbench.includes(where, ["rs_slice", "rs_rowdec", "rs_ctrl"]), ".option klu", LIGHT_COLUMN]
    lines += ["* SUPPLIES", "vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 1", "vvddm vddm_src 0 {vdd}", "rvddm vddm_src vddm 1",
              "vdrv vdrv 0 {vdd}"]
    lines.append("* PIN DRIVERS")
    for name, points in timeline.waves().items():
        lines.append(f"vs_{name.lower()} s_{name.lower()} 0 {rsbench._pwl(points, where.vdd)}")
        lines.append(f"xb_{name.lower()} s_{name.lower()} 0 0 vdrv vdrv {name.lower()} sky130_fd_sc_hd__buf_2")
    lines += ["xl_rdy rdy 0 0 vdrv vdrv rdyl sky130_fd_sc_hd__buf_2", "xl_tok tok 0 0 vdrv vdrv tokl sky130_fd_sc_hd__buf_2"]
    rows = " ".join(f"wl{row}" for row in range(rsbench.ROWS))
    lines += ["* CONTROL, DECODE, HEADER AND REFERENCE",
              "xctrl clk ce we tm a0 a1 a2 a3 pd vgood wlrep frozen al0 al1 al2 al3 wlen tmr pchb sae wen wd wdb rdy tok vdd 0 rs_ctrl",
              f"xdec al0 al1 al2 al3 wlen tmr {rows} wlrep vdd 0 rs_rowdec",
              "xhdr vddm vvdd pd trim0 trim1 trim2 vgood vdd 0 rs_header",
              "xref wd wdb tmr wdg frozen vdd vvdd 0 rs_wdref"]
    lines += ["* ARRAY", "vdin din 0 0", f"xcol {rows} pchb wd wdb wdg wen sae din sao saob vdd vvdd 0 rs_slice"]
    half = " ".join(f"wl{row}" for row in HALF)
    lines.append(f"x0 bl0 blb0 {half} pchb wd wdb wdg_x0 vdd_x0 vvdd_x0 0 screen_column")
    # The other nominal columns are copies of x0: its supply and WDG currents are sensed and
    # drawn again 14 times, so the header, VDD and the WDG ramp carry a whole array.
    for net in ("vvdd", "vdd", "wdg"):
        lines += [f"vsense_{net} {net} {net}_x0 0", f"fcopies_{net} {net} 0 vsense_{net} {COPIES - 1}"]
    bridged = f"xcol.xc{BRIDGE_ROW}"
    lines.append(f"rbridge {node(where, bridged, 'q')} {node(where, bridged, 'qb')} {bridge:.6g}")
    states = []
    held = pattern(zeros) | {f"xcol.xc{row}": 0 for row in range(8, rsbench.ROWS)}
    for cell, one in held.items():
        states.append(f"v({node(where, cell, 'q')})={where.vdd if one else 0} v({node(where, cell, 'qb')})={0 if one else where.vdd}")
    for row in HALF:
        one = row >= 5
        states.append(f"v(xref.q{row})={where.vdd if one else 0} v(xref.qb{row})={0 if one else where.vdd}")
    lines += [".ic " + " ".join(states[index:index + 4]) for index in range(0, len(states), 4)]
    lines += rsbench.step_bound(test_windows(where, timeline, step), step)
    lines.append(analysis)
    return "\n".join(lines)


def pulse_end(corner_name):
    """Time after the rising edge up to which a test pulse is step-bounded, or None for all of it."""
    if corner_name in PULSE_END:
        return PULSE_END[corner_name] + PULSE_AFTER
    return rsbench.test_end(corner_name)


def ramp_span(corner_name, high):
    """Span (start, stop) after the rising edge of a test cycle that takes RAMP_STEP, or None."""
    span = RAMP_SPAN.get(corner_name)
    return span if span is not None and span[1] < high else None


def test_windows(where, timeline, step):
    """Spans of the test pulses whose step is bounded, up to the corner's pulse end, and their
    ramps with their own bound. step is the bound of the rest; RETSNAP_STEP scales the ramp's."""
    end = pulse_end(where.name)
    ramp_step = RAMP_STEP * rsbench.step_scale()
    windows = []
    for rise, high in timeline.tests:
        stop = rise + min(high + 2e-9, end or high + 2e-9)
        span = ramp_span(where.name, high)
        if span is None:
            windows.append((rise, stop, step))
        else:
            windows += [(rise, rise + span[0], step), (rise + span[0], rise + span[1], ramp_step), (rise + span[1], stop, step)]
    return windows


def lowest_between(time, level, start, stop):
    """Lowest level from start to stop, the ends interpolated."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if not time[0] <= start < stop <= time[-1]:
        raise rsmeas.MeasureError("the ramp span of the test pulse lies outside the run")
    inside = (time > start) & (time < stop)
    return min([rsmeas.level_at(time, level, start), rsmeas.level_at(time, level, stop)] + list(level[inside]))


def check_ramp(where, timeline, waves, flip_level):
    """Fail a run whose rows opened late or whose array or column level came within LEVEL_MARGIN
    of flip_level in the ramp span of a test pulse. Returns the least height above flip_level in
    those spans, or None where no pulse had one."""
    height = None
    for rise, high in timeline.tests:
        span = ramp_span(where.name, high)
        if span is None:
            continue
        start, stop = rise + span[0], rise + span[1]
        opened = rsmeas.crossing(*waves["wl0"], where.vdd / 2, "rise", rise, stop)
        if opened is None or opened > start - ROWS_SETTLE:
            raise rsmeas.MeasureError("the rows of the test pulse opened less than "
                                      f"{1e9 * ROWS_SETTLE:.3g} ns before its ramp span")
        for first, second in (("bl0", "blb0"), ("xcol.bl", "xcol.blb")):
            lowest = lowest_between(*mean(waves, first, second), start, stop) - flip_level
            height = lowest if height is None else min(height, lowest)
    if height is not None and height < LEVEL_MARGIN:
        raise rsmeas.MeasureError(f"the level came within {1e3 * height:.3g} mV of the bridged cell's flip level "
                                  "in the ramp span of the test pulse")
    return height


def wave_names(where):
    return ["clk", "tmr", "wd", "wdg", "frozen", "tok", "vvdd", "wl0", "xcol.bl", "xcol.blb", "bl0", "blb0", "xref.rbl",
            "xref.rblb", "xref.q6"] + [node(where, cell, "q") for cell in cell_names()]


def line_peak(waves, run):
    """Highest bitline or WDG level of one run, its node named with the run."""
    level, name, when = rsmeas.highest(waves, LINE_NODES)
    return level, f"{name} in {run}", when


def state_time(rise, high):
    """Time at which the cells' states are read after a test cycle."""
    return rise + high + PERIOD / 4


def run_column(where, timeline, zeros, bridge, step, tag, stop=None):
    """One run of the column bench up to stop (the timeline's end unless given); returns the
    waveforms and each cell's q after every test."""
    names = wave_names(where)
    wanted = " ".join(f"v({name})" for name in names)
    stop = stop or timeline.stop
    # The point's first Newton run from the .ic fails at every corner seen, and gmin stepping
    # then starts afresh, so that run is skipped.
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {wanted}", "option noopiter",
               f"tran 10p {stop:.6g} 0 {MAX_STEP * rsbench.step_scale():.4g}", f"wrdata {tag}.dat {wanted}",
               "quit", ".endc"]
    rsbench.ngspice(where, tag, column_deck(where, timeline, zeros, bridge, step, "\n".join(control)))
    waves = rsbench.read_single(where.folder / f"{tag}.dat", names, stop)
    windows = test_windows(where, timeline, step)
    rsbench.check_steps(waves[names[0]][0], windows, step, span="a test pulse")
    end = pulse_end(where.name)
    for rise, high in timeline.tests:
        if end is not None and high + 2e-9 > end:
            fall = rsmeas.crossing(*waves["tmr"], where.vdd / 2, "fall", rise, rise + high + 2e-9)
            if fall is None or fall > rise + end:
                raise rsmeas.MeasureError(f"the test pulse did not end inside its step-bounded {1e9 * end:.3g} ns")
    check_flips(where, timeline, waves, [window for window in windows if window[2] == step], stop)
    states = []
    for rise, high in timeline.tests:
        when = state_time(rise, high)
        states.append({cell: rsmeas.level_at(*waves[node(where, cell, "q")], when) for cell in cell_names()})
    return waves, states


def check_flips(where, timeline, waves, windows, stop):
    """Fail a run in which a saved cell flipped in a test cycle outside the windows given."""
    rises = [rise for rise, _ in timeline.tests] + [stop]
    for start, following in zip(rises, rises[1:]):
        for cell in cell_names():
            for edge in ("rise", "fall"):
                when = start
                while (when := rsmeas.crossing(*waves[node(where, cell, "q")], where.vdd / 2, edge, when, following)) is not None:
                    if not any(window[0] <= when <= window[1] for window in windows):
                        raise rsmeas.MeasureError(f"{cell} flipped {1e9 * (when - start):.3g} ns into a test cycle, "
                                                  "outside its step-bounded spans")


def window_edges(where, split, supply, word, centre, bridge):
    """Flip levels of a nominal and a bridged cell holding 1, bitlines forced at centre -+ split/2 by the bench.

    The level falls 0.5 mV/ns from 150 mV above centre. Both cells sit on supply with their word
    line at word, the levels that the column has at the freeze."""
    top, bottom, span = centre + 0.15, centre - 0.25, 800e-9
    lines = [rsbench.includes(where), f"vcell vc 0 {supply:.5g}", f"vword wl 0 {word:.5g}",
             f"vlevel lvl 0 pwl(0 {top:.5g} 2n {top:.5g} {2e-9 + span:.5g} {bottom:.5g})",
             f"ebl bl 0 lvl 0 1", f"eblb blb 0 lvl 0 1", f"vsplit_bl bl_f bl {-split / 2:.5g}", f"vsplit_blb blb_f blb {split / 2:.5g}",
             "xnom bl_f blb_f wl vc 0 rs_bitcell", "xhalf bl_f blb_f wl vc 0 rs_bitcell", f"rbridge xhalf.q xhalf.qb {bridge:.6g}",
             f".ic v(xnom.q)={supply:.5g} v(xnom.qb)=0 v(xhalf.q)={supply:.5g} v(xhalf.qb)=0",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 50p {2e-9 + span:.5g} 0 0.1n",
             "wrdata window.dat v(lvl) v(xnom.q) v(xhalf.q)", "quit", ".endc"]
    rsbench.ngspice(where, "window", "\n".join(lines))
    waves = rsbench.read_single(where.folder / "window.dat", ["lvl", "nom", "half"], 2e-9 + span)
    time, level = waves["lvl"]
    nominal = first_flip(time, level, waves["nom"][1], 2e-9, 2e-9 + span, supply)
    half = first_flip(time, level, waves["half"][1], 2e-9, 2e-9 + span, supply)
    return nominal, half


# MAIN

def last_read(timeline):
    """End of a run with one test cycle: just after its states are read, since nothing later is."""
    rise, high = timeline.tests[-1]
    return state_time(rise, high) + FLIP_SETTLE


def mean(waves, first, second):
    return waves[first][0], (np.asarray(waves[first][1]) + np.asarray(waves[second][1])) / 2


def difference(waves, first, second):
    return waves[first][0], np.asarray(waves[first][1]) - np.asarray(waves[second][1])


def pattern(zeros):
    return {cell: int(int(cell.split("xc")[-1]) >= zeros) for cell in cell_names()}


def flips(states, zeros, vdd):
    """Flips of the bridged cell and of the other cells, counting x0's flips once for every column it stands for."""
    flagged, in_column = flip_counts({cell: level for cell, level in states.items() if cell.startswith("xcol")},
                                     {cell: bit for cell, bit in pattern(zeros).items() if cell.startswith("xcol")}, vdd,
                                     f"xcol.xc{BRIDGE_ROW}")
    _, nominal = flip_counts({cell: level for cell, level in states.items() if cell.startswith("x0")},
                             {cell: bit for cell, bit in pattern(zeros).items() if cell.startswith("x0")}, vdd, None)
    return flagged, in_column + COPIES * nominal


def freeze(where, waves, timeline):
    """Freeze, pulse end and the levels of the long test cycle, the first of timeline."""
    vdd = where.vdd
    rise, high = timeline.tests[0]
    found = {"time": waves["clk"][0]}
    found["frozen"] = rsmeas.crossing(*waves["frozen"], vdd / 2, "rise", rise, rise + high)
    found["pulse_end"] = rsmeas.crossing(*waves["tmr"], vdd / 2, "fall", rise, rise + high + 1e-9)
    found["rows_open"] = rsmeas.crossing(*waves["wl0"], vdd / 2, "rise", rise, rise + high)
    if None in (found["frozen"], found["pulse_end"], found["rows_open"]):
        raise rsmeas.MeasureError("the long test cycle did not open the rows, freeze and end its pulse")
    _, found["array_level"] = mean(waves, "bl0", "blb0")
    _, found["array_split"] = difference(waves, "blb0", "bl0")
    _, found["replica_level"] = mean(waves, "xref.rbl", "xref.rblb")
    _, found["column_level"] = mean(waves, "xcol.bl", "xcol.blb")
    _, found["column_split"] = difference(waves, "xcol.blb", "xcol.bl")
    time, frozen = found["time"], found["frozen"]
    found["moved"], found["lowest"] = overshoot(time, found["array_level"], frozen, found["pulse_end"] - 0.1e-9)
    found["split"] = rsmeas.level_at(time, found["array_split"], frozen)
    found["supply"] = rsmeas.level_at(*waves["vvdd"], frozen)
    found["word"] = rsmeas.level_at(*waves["wl0"], frozen)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--screen", type=float, help="5/3 screen only, with the bridge at this fraction of nominal read SNM")
    parser.add_argument("--step", type=float, default=PULSE_STEP, help="largest step in the test pulses")
    args = parser.parse_args()
    where = rsbench.corner()
    vdd = where.vdd
    bound = args.step * rsbench.step_scale()

    nominal_snm, bridge, bridged_snm = bridge_for(where, args.screen or 0.5)
    rsbench.figure("read_snm_nominal_mv", 1e3 * nominal_snm)
    rsbench.figure("bridge_kohm", bridge / 1e3)
    bridged = f"xcol.xc{BRIDGE_ROW}"

    # 5/3 screen, then a test cycle too short to reach the freeze
    timeline = Timeline([TEST_HIGH] if args.screen else [TEST_HIGH, SHORT_HIGH])
    waves, states = run_column(where, timeline, 5, bridge, bound, "screen53", last_read(timeline) if args.screen else None)
    peaks = [line_peak(waves, "screen53")]
    expected, made = len(cell_names()), len(states[0])
    flagged, others = flips(states[0], 5, vdd) if made == expected else (0, rsmeas.FAIL_COUNT)
    rsbench.figure("checks_expected", expected)
    rsbench.figure("checks_made", made)

    # the window at the split and supply the array has at the freeze
    found = freeze(where, waves, timeline)
    lowest, split, supply, word = found["lowest"], found["split"], found["supply"], found["word"]
    nominal_edge, half_edge = window_edges(where, split, supply, word, lowest, bridge)
    margin = check_ramp(where, timeline, waves, half_edge)

    if args.screen:
        rsbench.figure("bridged_flip", flagged if made == expected else 0)
        rsbench.figure("nominal_flips", rsmeas.counted(others, expected, made))
        if margin is not None:
            rsbench.figure("ramp_margin_mv", 1e3 * margin)
        rsbench.line_peak(vdd, peaks)
        return
    rsbench.figure("bridged_flip_53", flagged if made == expected else 0)
    rsbench.figure("nominal_flips_53", rsmeas.counted(others, expected, made))

    # frozen level, its overshoot, and the replica against a nominal column
    time, frozen, pulse_end, rows_open = found["time"], found["frozen"], found["pulse_end"], found["rows_open"]
    array_level, array_split = found["array_level"], found["array_split"]
    replica_flip = rsmeas.crossing(*waves["xref.q6"], supply / 2, "fall", rows_open, frozen + 1e-9)
    compare = (replica_flip or frozen) - 1e-9
    gap = rsmeas.level_at(time, found["replica_level"], compare) - rsmeas.level_at(time, array_level, compare)
    rsbench.figure("frozen_level_v", lowest)
    rsbench.figure("array_split_mv", 1e3 * split)
    rsbench.figure("vvdd_at_freeze_v", supply)
    rsbench.figure("word_line_at_freeze_v", word)
    rsbench.figure("overshoot_mv", 1e3 * found["moved"])
    rsbench.figure("replica_gap_mv", 1e3 * abs(gap))
    rsbench.figure("ramp_to_freeze_ns", 1e9 * (frozen - rows_open))
    rsbench.figure("clock_high_min_ns", 1e9 * (pulse_end - timeline.tests[0][0]))
    ramp = (rsmeas.level_at(time, array_level, frozen - 2e-9) - rsmeas.level_at(time, array_level, frozen)) / 2e-9
    rsbench.figure("level_ramp_mv_per_ns", ramp * 1e-6)
    rsbench.figure("window_nominal_v", nominal_edge)
    rsbench.figure("window_half_v", half_edge)
    rsbench.figure("window_mv", 1e3 * (half_edge - nominal_edge))
    rsbench.figure("level_position_pct", window_position(lowest, nominal_edge, half_edge))

    # the bridged cell's own flip against a nominal column
    flip = rsmeas.crossing(*waves[node(where, bridged, "q")], supply / 2, "fall", rows_open, pulse_end)
    if flip is not None:
        level_step = step(time, found["column_level"], array_level, flip, FLIP_SETTLE)
        split_step = step(time, found["column_split"], array_split, flip, FLIP_SETTLE)
        rsbench.figure("flip_level_step_mv", 1e3 * level_step)
        rsbench.figure("flip_split_step_mv", 1e3 * split_step)
    minority = sum(states[0][f"xcol.xc{row}"] < 0.8 * vdd for row in (5, 7))
    rsbench.figure("column_minority_flips", minority)

    vvdd_low = min(v for t, v in zip(*waves["vvdd"]) if rows_open < t < pulse_end)
    rsbench.figure("vvdd_sag_mv", 1e3 * (vdd - vvdd_low))

    # TOK after the long and the short test cycle, each read before the next one starts
    short_rise, _ = timeline.tests[1]
    rsbench.figure("tok", int(rsmeas.level_at(*waves["tok"], short_rise - PERIOD / 2) > vdd / 2))
    rsbench.figure("tok_short", int(rsmeas.level_at(*waves["tok"], timeline.stop - 1e-9) > vdd / 2))

    # 3/5 screen
    timeline = Timeline([TEST_HIGH])
    waves, states = run_column(where, timeline, 3, bridge, bound, "screen35", last_read(timeline))
    peaks.append(line_peak(waves, "screen35"))
    margins = [height for height in (margin, check_ramp(where, timeline, waves, half_edge)) if height is not None]
    made = len(states[0])
    flagged, others = flips(states[0], 3, vdd) if made == expected else (rsmeas.FAIL_COUNT,) * 2
    rsbench.figure("bridged_flip_35", rsmeas.counted(flagged, expected, made))
    rsbench.figure("nominal_flips_35", rsmeas.counted(others, expected, made))
    if margins:
        rsbench.figure("ramp_margin_mv", 1e3 * min(margins))
    rsbench.line_peak(vdd, peaks)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"screen: {error}")

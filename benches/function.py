"""Whole macro on transistors: march of a checkerboard and its inverse, then the 5/3 and 3/5 screens.

With --screen FRACTION only the screens run, with the bridge set to that fraction of the
nominal read SNM (the 75% stretch screen).
"""

import argparse

import rsbench
import rsmeas
from rsbench import Cycle

BRIDGE_ROW, BRIDGE_BIT = 6, 9
HALF = range(8)
WAKE_CYCLES = 4
# Clock-high time of a test cycle, the least that the datasheet states.
TEST_HIGH = 120e-9


# BRIDGE SEARCH

def bridge_for(where, fraction):
    """Bridge resistance that brings a nominal cell's read SNM to fraction of its value. The search
    takes the cell without mismatch, so a mismatch run bridges the same defect."""
    nominal = rsbench.butterfly_snm(where, 1, True, where.vdd, nominal=True, tag="bridge_nom")[0]
    steps = iter(range(100))

    def margin(resistance):
        return rsbench.butterfly_snm(where, 1, True, where.vdd, bridge=resistance, nominal=True, tag=f"bridge_{next(steps)}")[0]

    resistance = rsmeas.bisect(margin, 1e3, 1e9, fraction * nominal, steps=14)
    return nominal, resistance, margin(resistance)


# SEQUENCES

def wake():
    return [Cycle(pd=1)] + [Cycle() for _ in range(WAKE_CYCLES)]


def checkerboard(inverse):
    words = [0x5555 if (row % 2) ^ inverse else 0xAAAA for row in range(rsbench.ROWS)]
    return {row: words[row] for row in range(rsbench.ROWS)}


def march():
    """Checkerboard written, then read in row order, so each read follows a read of the opposite
    word. The inverse is then written and read back row by row from the top, so each read also
    follows a write, and Q changes on every read."""
    pattern = checkerboard(0)
    cycles = [Cycle(ce=1, we=1, addr=row, data=word) for row, word in pattern.items()]
    cycles += [Cycle(ce=1, addr=row) for row in pattern]
    for row, word in sorted(checkerboard(1).items(), reverse=True):
        cycles += [Cycle(ce=1, we=1, addr=row, data=word), Cycle(ce=1, addr=row)]
    return cycles


def ratio(zeros):
    return {row: 0x0000 if row < zeros else 0xFFFF for row in HALF}


def readback_order(pattern):
    """Rows of 0 and of 1 taken in turn, so Q changes on most readback reads."""
    zeros = [row for row, word in pattern.items() if word == 0]
    ones = [row for row, word in pattern.items() if word != 0]
    order = []
    while zeros or ones:
        for group in (ones, zeros):
            if group:
                order.append(group.pop(0))
    return order


def screen(zeros):
    pattern = ratio(zeros)
    cycles = [Cycle(ce=1, we=1, addr=row, data=word) for row, word in pattern.items()]
    cycles.append(Cycle(ce=1, tm=1, addr=0, high=TEST_HIGH))
    cycles += [Cycle(ce=1, addr=row) for row in readback_order(pattern)]
    return cycles


def line_nodes():
    """Both bitlines of every column, the replica column's pair and WDG."""
    pairs = [f"xr.xs{bit}.{line}" for bit in range(rsbench.WIDTH) for line in ("bl", "blb")]
    return pairs + ["xr.xref.rbl", "xr.xref.rblb", "xr.wdg"]


# CHECKS

class Tally:
    def __init__(self):
        self.expected = 0
        self.made = 0
        self.errors = 0


def replay(cycles, macro, waves, vdd, tally):
    """Walk the cycles with a model of the memory, reading Q just before each next rising edge.

    Q must hold the last word read through every later write, test and idle cycle. The reads
    that follow a test cycle are kept as its readback and judged by screen_counts.
    """
    memory, last_read, readback, records = {}, None, None, []
    for index, cycle in enumerate(cycles):
        read = cycle.ce and not cycle.we and not cycle.tm
        if cycle.ce and cycle.we and not cycle.tm:
            memory[cycle.addr] = cycle.data
        if cycle.ce and cycle.tm:
            readback = {"pattern": {row: memory.get(row) for row in HALF}, "found": {}}
            readback["zeros"] = sum(readback["pattern"][row] == 0 for row in HALF)
            records.append(readback)
        if not read and last_read is None:
            continue
        tally.expected += 1
        try:
            word = rsbench.read_word(waves, macro.rise(index + 1) - 0.05 * macro.period, vdd)
        except rsmeas.MeasureError:
            continue
        tally.made += 1
        if not read:
            tally.errors += word != last_read
            continue
        if readback is not None and cycle.addr in HALF:
            readback["found"][cycle.addr] = word
            if len(readback["found"]) == len(HALF):
                readback = None
        else:
            want = memory.get(cycle.addr)
            tally.errors += rsbench.WIDTH if word is None or want is None else rsmeas.bit_errors(want, word)
        if word is not None:
            memory[cycle.addr] = word
        last_read = word
    return records


def screen_counts(record):
    """Flips of the bridged cell and of every other cell of the half, from the readback."""
    bridged, others = 0, 0
    for row in HALF:
        word, want = record["found"].get(row), record["pattern"][row]
        if word is None or want is None:
            return None
        for bit in range(rsbench.WIDTH):
            flipped = (word ^ want) >> bit & 1
            if (row, bit) == (BRIDGE_ROW, BRIDGE_BIT):
                bridged += flipped
            else:
                others += flipped
    return bridged, others


def test_edges(waves, macro, index, vdd):
    """Gaps of one test cycle: WD rise to first WL rise, last WL fall to WD fall, WD fall to PCHB fall."""
    half = vdd / 2
    start, stop = macro.rise(index) - 0.2 * macro.period, macro.rise(index + 1) - 0.05 * macro.period
    wd_rise = rsmeas.crossing(*waves["xr.wd"], half, "rise", start, stop)
    wd_fall = rsmeas.crossing(*waves["xr.wd"], half, "fall", start, stop)
    pchb_fall = rsmeas.crossing(*waves["xr.pchb"], half, "fall", wd_fall or start, stop)
    rises = [rsmeas.crossing(*waves[f"xr.wl{row}"], 0.1 * vdd, "rise", start, stop) for row in HALF]
    falls = [rsmeas.crossing(*waves[f"xr.wl{row}"], 0.1 * vdd, "fall", start, stop) for row in HALF]
    if None in rises or None in falls:
        raise rsmeas.MeasureError("a word line of the half did not open and close in the test cycle")
    gaps = (rsmeas.edge_gap(wd_rise, min(rises)), rsmeas.edge_gap(max(falls), wd_fall), rsmeas.edge_gap(wd_fall, pchb_fall))
    window = [i for i, t in enumerate(waves["xr.wd"][0]) if start < t < stop]
    unlinked = [min(waves[f"xr.xs{bit}.{line}"][1][i] for bit in (0, BRIDGE_BIT) for line in ("bl", "blb")) for i in window
                if waves["xr.wd"][1][i] < half and max(waves[f"xr.wl{row}"][1][i] for row in HALF) > 0.1 * vdd]
    vvdd = min(waves["xr.vvdd"][1][i] for i in window)
    return gaps, (min(unlinked) if unlinked else vdd), vvdd


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--screen", type=float, help="screens only, with the bridge at this fraction of nominal read SNM")
    args = parser.parse_args()
    where = rsbench.corner()
    fraction = args.screen or 0.5

    nominal, resistance, bridged_snm = bridge_for(where, fraction)
    rsbench.figure("read_snm_nominal_mv", 1e3 * nominal)
    rsbench.figure("bridge_kohm", resistance / 1e3)
    rsbench.figure("bridged_snm_fraction", bridged_snm / nominal)

    body = wake() + ([] if args.screen else march())
    tests = {}
    for zeros in (5, 3):
        tests[zeros] = len(body) + len(ratio(zeros))
        body += screen(zeros)
    macro = rsbench.Macro(cycles=body)
    bridged = [where.cell(BRIDGE_BIT, BRIDGE_ROW, node, "xr.") for node in ("q", "qb")]
    macro.extra = [f"rbridge {bridged[0]} {bridged[1]} {resistance:.6g}"]
    vectors = rsbench.word_nodes() + [f"xr.wl{row}" for row in HALF] + [
        "xr.wd", "xr.pchb", "xr.vvdd", "rdy", "tok"] + [f"xr.xs{bit}.{line}" for bit in (0, BRIDGE_BIT) for line in ("bl", "blb")]
    vectors += [name for name in line_nodes() if name not in vectors]
    waves = rsbench.run_macro(where, macro, "macro", vectors, cells=[tuple(bridged)])

    tally = Tally()
    records = replay(body, macro, waves, where.vdd, tally)
    counts = {record["zeros"]: screen_counts(record) for record in records}
    tally.expected += 2
    tally.made += sum(counts.get(zeros) is not None for zeros in (5, 3))
    complete = tally.made == tally.expected
    bridged_53, nominal_53 = counts.get(5) or (0, rsmeas.FAIL_COUNT)
    bridged_35, nominal_35 = counts.get(3) or (rsmeas.FAIL_COUNT, rsmeas.FAIL_COUNT)
    # TOK must be set at the end of every test cycle, or the screen did not freeze in time.
    missing_tok = 0
    for index in tests.values():
        tally.expected += 1
        level = rsmeas.level_at(*waves["tok"], macro.rise(index + 1) - 0.05 * macro.period)
        if level < 0.2 * where.vdd or level > 0.8 * where.vdd:
            tally.made += 1
        missing_tok += level < 0.8 * where.vdd
    errors = tally.errors + (bridged_53 < 1) + (bridged_35 > 0) + nominal_53 + nominal_35 + missing_tok

    gaps, unlinked, vvdd = [], [], []
    for zeros, index in tests.items():
        try:
            found = test_edges(waves, macro, index, where.vdd)
        except rsmeas.MeasureError:
            found = ((-1e-9,) * 3, 0.0, 0.0)
        gaps.append(found[0])
        unlinked.append(found[1])
        vvdd.append(found[2])
        rsbench.figure(f"vvdd_min_{zeros}{8 - zeros}_v", found[2])

    # pulse end and the bridged cell's flip, for retaking TEST_END
    ends = [rsmeas.crossing(*waves["xr.tmr"], where.vdd / 2, "fall", macro.rise(index), macro.rise(index + 1)) for index in tests.values()]
    if None not in ends:
        rsbench.figure("test_end_ns", 1e9 * max(end - macro.rise(index) for end, index in zip(ends, tests.values())))
    rise = macro.rise(tests[5])
    flip = rsbench.flips(waves[bridged[0]][0], waves[bridged[0]][1], waves[bridged[1]][1], rise, macro.rise(tests[5] + 1))
    if flip:
        rsbench.figure("test_flip_ns", 1e9 * (flip[0] - rise))

    rsbench.figure("tok_missing", missing_tok)
    rsbench.figure("checks_expected", tally.expected)
    rsbench.figure("checks_made", tally.made)
    # An incomplete run fails every count: a flag count then reads 0, the others a large number.
    flagged = bridged_53 if complete else 0
    if args.screen:
        rsbench.figure("bridged_flip", flagged)
        rsbench.figure("nominal_flips", rsmeas.counted(nominal_53, tally.expected, tally.made))
    else:
        rsbench.figure("errors", rsmeas.counted(errors, tally.expected, tally.made))
        rsbench.figure("bridged_flip_53", flagged)
        rsbench.figure("nominal_flips_53", rsmeas.counted(nominal_53, tally.expected, tally.made))
    rsbench.figure("bridged_flip_35", rsmeas.counted(bridged_35, tally.expected, tally.made))
    rsbench.figure("nominal_flips_35", rsmeas.counted(nominal_35, tally.expected, tally.made))
    rsbench.figure("gap_wd_wl_ps", 1e12 * min(gap[0] for gap in gaps))
    rsbench.figure("gap_wl_wd_ps", 1e12 * min(gap[1] for gap in gaps))
    rsbench.figure("gap_wd_pchb_ps", 1e12 * min(gap[2] for gap in gaps))
    rsbench.figure("bl_unlinked_min_v", min(unlinked))
    rsbench.figure("vvdd_sag_mv", 1e3 * (where.vdd - min(vvdd)))
    rsbench.line_peak(where.vdd, [rsmeas.highest(waves, line_nodes())])


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"function: {error}")

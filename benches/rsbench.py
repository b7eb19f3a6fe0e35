"""Deck building and ngspice runs for Retsnap's command benches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import rsmeas

ROOT = Path(__file__).resolve().parents[1]
SPICE = ["rs_slice", "rs_rowdec", "rs_ctrl", "rs_dio", "retsnap"]
EDGE = 100e-12
WIDTH = 16
ROWS = 16
DECISION_STEP = 20e-12
# A cell flipping in a test pulse regenerates several times slower than the sense latch. At
# 40 ps the function bench gave the same counts and the same flip and pulse end within 0.1 ns.
TEST_STEP = 80e-12
# Where WLEN and SAE rise after the clock's rising edge, from the access bench on the extracted
# slice with the kit cells extracted too. A read's step bound runs from 0.2 ns before WLEN, since
# the whole split is made by the row's short pulse, to 0.5 ns after SAE, and every run checks
# that both rose inside; another corner gets the whole span of the five.
WLEN_DELAY = {"tt": 2.04e-9, "ss_cold": 3.07e-9, "ff_hot": 1.48e-9, "sf_cold": 3.21e-9, "fs_hot": 2.52e-9}
SAE_DELAY = {"tt": 3.10e-9, "ss_cold": 4.80e-9, "ff_hot": 2.30e-9, "sf_cold": 4.78e-9, "fs_hot": 3.75e-9}
WLEN_BEFORE, SAE_AFTER = 0.2e-9, 0.5e-9
# The kit cell that drives CLK in a deck, and how much earlier a read's bounded window starts
# behind it than behind the buf_2 of the table above. This is an allowance: at tt a read's WLEN
# rose 2.09 ns after the edge behind the clkbuf_4 (power bench) against 2.12 ns behind the buf_2
# (access bench), and every run checks that WLEN and SAE rose inside the window.
CLOCK_DRIVERS = {"sky130_fd_sc_hd__buf_2": 0.0, "sky130_fd_sc_hd__clkbuf_4": 0.5e-9}
# Where the test pulse ends (TMR falls, a flip time after FROZEN) after the rising edge, from the
# screens of the function bench (test_end_ns), which end later than those of the screen bench.
# The step bound covers the pulse up to 5 ns after it, and every run checks that TMR fell
# inside; another corner gets the whole clock-high time.
TEST_END = {"tt": 55.9e-9, "ss_cold": 61.8e-9, "ff_hot": 57.8e-9, "sf_cold": 38.6e-9, "fs_hot": 114.1e-9}
TEST_AFTER = 5e-9


def step_scale():
    """Scale of every step bound, below 1 to check that a result holds with a finer step."""
    try:
        scale = float(os.environ.get("RETSNAP_STEP", "1"))
    except ValueError:
        sys.exit("RETSNAP_STEP must be a number")
    if not 0 < scale <= 1:
        sys.exit("RETSNAP_STEP must lie in (0, 1]")
    return scale


# CORNER AND RUN FOLDER

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path
    defined: frozenset = frozenset()        # subcircuits that the netlist already holds
    flat: bool = False                      # slices extracted flat, so a cell's q is xc6_q

    def cell(self, bit, row, node, prefix=""):
        """A storage node of one cell of the array."""
        return f"{prefix}xs{bit}.xc{row}{'_' if self.flat else '.'}{node}"


def corner():
    try:
        where = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]))
        text = where.netlist.read_text()
    except (KeyError, ValueError, OSError) as error:
        sys.exit(f"this bench runs under signoff, which sets SIGNOFF_* and writes the netlist: {error}")
    return netlist_view(where, text)


def netlist_view(where, text):
    """What the netlist holds: the subcircuits it defines, and whether the slice is the flat extraction."""
    where.defined = frozenset(name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    where.flat = "rs_slice" in where.defined and re.search(r"(?i)\bxc0_q\b", text) is not None
    return where


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def line_peak(vdd, peaks):
    """Print the highest of several (level, node, time) peaks of bitlines and WDG, against VDD.

    The node and time go on a line of their own, without an equals sign, so that no figure is
    read from it."""
    level, name, when = max(peaks)
    print(f"line peak: {level:.4f} V on {name} at {1e9 * when:.3f} ns", flush=True)
    figure("line_peak_v", level)
    figure("line_peak_mv", 1e3 * (level - vdd))


def includes(where, spice=()):
    """Header, netlist and the SPICE levels that the netlist does not already hold (a drawn slice)."""
    lines = [f".include {where.header}", f".include {where.netlist}"]
    levels = [name for name in spice if name not in where.defined]
    return "\n".join(lines + [f".include {ROOT / 'spice' / (name + '.spice')}" for name in levels]) + "\n"


def ngspice(where, name, body):
    """Run one deck in the run folder; any ngspice error stops the bench."""
    deck = where.folder / f"{name}.sp"
    log = where.folder / f"{name}.log"
    deck.write_text(f"* {name} at {where.name}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=where.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    bad = re.search(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*)$", text)
    if done.returncode != 0 or bad:
        raise rsmeas.MeasureError(f"ngspice failed in {name}: {bad[1] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return text


# BUTTERFLY OF ONE OR MORE CELLS

def butterfly_deck(where, cells, wl_on, vcell, bridge=None, nominal=False, tag="bf", nominal_tag=None):
    """Two DC sweeps of every cell at once: q forced with qb free, then qb forced with q free.

    A node is forced through 1 mohm and released through 1 Tohm, so the same drawn devices
    serve both halves of the butterfly. With nominal_tag the sweeps are repeated under that tag
    after mismatch is switched off, so the same run gives the cells without mismatch too.
    """
    lines = [includes(where)]
    if nominal:
        lines.append(".param mc_mm_switch=0")
    lines += [f"vcell vc 0 {vcell}", f"vbit bl 0 {{vdd}}", f"vword wl 0 {where.vdd if wl_on else 0}", "vforce nf 0 0"]
    for cell in range(cells):
        lines += [f"xc{cell} bl bl wl vc 0 rs_bitcell",
                  f"rq{cell} xc{cell}.q nf 1e12", f"rqb{cell} xc{cell}.qb nf 1e12"]
    if bridge is not None:
        lines.append(f"rbridge xc0.q xc0.qb {bridge:.6g}")
    control = [".control", "set wr_singlescale", "set wr_vecnames"] + _butterfly_sweeps(cells, vcell, tag)
    if nominal_tag is not None:
        # The drawn sweeps are done before the reset, which draws the devices again.
        control += ["alterparam mc_mm_switch=0", "reset"] + _butterfly_sweeps(cells, vcell, nominal_tag)
    control += ["quit", ".endc"]
    return "\n".join(lines + control)


def _butterfly_sweeps(cells, vcell, tag):
    control = []
    for forced, label in (("q", "f"), ("qb", "b")):
        other = "qb" if forced == "q" else "q"
        for cell in range(cells):
            control += [f"alter rq{cell} = {1e-3 if forced == 'q' else 1e12}", f"alter rqb{cell} = {1e-3 if forced == 'qb' else 1e12}"]
        control += [f"dc vforce 0 {vcell} {vcell / 360:.6g}",
                    f"wrdata {tag}_{label}.dat " + " ".join(f"v(xc{cell}.{other})" for cell in range(cells))]
    return control


def butterfly_snm(where, cells, wl_on, vcell, bridge=None, nominal=False, tag="bf"):
    ngspice(where, tag, butterfly_deck(where, cells, wl_on, vcell, bridge, nominal, tag))
    return _margins(where, cells, tag)


def butterfly_snm_with_nominal(where, cells, vcell, tag="drawn", nominal_tag="nominal"):
    """Read SNM of drawn cells, and of the same cells without mismatch, from one ngspice run."""
    ngspice(where, tag, butterfly_deck(where, cells, True, vcell, tag=tag, nominal_tag=nominal_tag))
    return _margins(where, cells, tag), _margins(where, cells, nominal_tag)


def _margins(where, cells, tag):
    forward = _sweep(where.folder / f"{tag}_f.dat", cells)
    backward = _sweep(where.folder / f"{tag}_b.dat", cells)
    return [rsmeas.butterfly_snm(forward[cell], backward[cell]) for cell in range(cells)]


def _sweep(path, cells=1):
    """The (input, output) curve of every cell from one sweep's wrdata file."""
    try:
        lines = path.read_text().split("\n")
        rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    except (OSError, ValueError) as error:
        raise rsmeas.MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 3 or any(len(row) != cells + 1 for row in rows):
        raise rsmeas.MeasureError(f"{path} is not a sweep of {cells} cells")
    return [([row[0] for row in rows], [row[cell + 1] for row in rows]) for cell in range(cells)]


# WHOLE MACRO

@dataclass
class Cycle:
    """One clock cycle at the pins. data is the word on D; tm with ce starts a test cycle."""

    ce: int = 0
    we: int = 0
    tm: int = 0
    addr: int = 0
    data: int = 0
    pd: int = 0
    high: float = None                      # clock-high time of this cycle, s; None for the macro's share


@dataclass
class Macro:
    period: float = 20e-9
    start: float = 10e-9                    # first rising edge
    cycles: list = field(default_factory=list)
    trim: int = 0b100
    extra: list = field(default_factory=list)
    saves: list = field(default_factory=list)
    high: float = 0.5                       # clock high share
    clock: str = "sky130_fd_sc_hd__buf_2"   # kit cell that drives the CLK pin, one of CLOCK_DRIVERS

    def window(self, corner_name):
        """The read window of read_window, started earlier by the lead of the clock's driver."""
        if self.clock not in CLOCK_DRIVERS:
            raise rsmeas.MeasureError(f"no read window is known behind a CLK driver {self.clock}")
        start, stop = read_window(corner_name)
        return start - CLOCK_DRIVERS[self.clock], stop

    def rise(self, index):
        """Rising edge of cycle index. A cycle with a long clock-high time stretches to fit it."""
        when = self.start
        for cycle in self.cycles[:index]:
            when += self.length(cycle)
        return when

    def length(self, cycle):
        if cycle.high is None:
            return self.period
        return max(self.period, cycle.high + (1 - self.high) * self.period)

    def fall(self, index):
        cycle = self.cycles[index] if index < len(self.cycles) else Cycle()
        return self.rise(index) + (self.high * self.period if cycle.high is None else cycle.high)

    def decisions(self, read_window, test_end=None):
        """Windows where a sense latch or a cell decides: the reads and the test pulses."""
        windows = []
        for index, cycle in enumerate(self.cycles):
            if cycle.ce and cycle.tm:
                end = self.fall(index) + 1e-9
                if test_end is not None:
                    end = min(end, self.rise(index) + test_end)
                windows.append((self.rise(index), end, TEST_STEP))
            elif cycle.ce and not cycle.we:
                windows.append((self.rise(index) + read_window[0], self.rise(index) + read_window[1]))
        return windows

    def stop(self):
        return self.rise(len(self.cycles)) + 0.2 * self.period


def read_window(corner_name):
    """Span after the rising edge where a read's row pulse and latch decide, at one corner."""
    known = corner_name in SAE_DELAY
    opens = [WLEN_DELAY[corner_name]] if known else list(WLEN_DELAY.values())
    fires = [SAE_DELAY[corner_name]] if known else list(SAE_DELAY.values())
    return min(opens) - WLEN_BEFORE, max(fires) + SAE_AFTER


def test_end(corner_name):
    """Time after the rising edge up to which a test pulse is step-bounded, or None for all of it."""
    return TEST_END[corner_name] + TEST_AFTER if corner_name in TEST_END else None


class Unbounded(rsmeas.MeasureError):
    """A read whose latch decided outside its step-bounded window. The waveforms are kept, so
    a bench can count such reads as wrong rather than stop."""

    def __init__(self, message, cycles, waves=None):
        super().__init__(message)
        self.cycles = cycles
        self.waves = waves


def flips(time, q, qb, after, before):
    """Times in (after, before) where a cell's q and qb cross."""
    split = [high - low for high, low in zip(q, qb)]
    found = []
    for edge in ("rise", "fall"):
        when = after
        while (when := rsmeas.crossing(time, split, 0.0, edge, when, before)) is not None:
            found.append(when)
    return sorted(found)


def check_bounded(macro, window, sae, vdd, tmr=None, end=None, cells=(), wlen=None):
    """Every WLEN and SAE rise of a read, every TMR fall of a test and every flip of the cells
    given as (q, qb) waves in a test must fall inside a step-bounded window."""
    outside, message = [], ""
    bounded = macro.decisions(window, end)
    for index, cycle in enumerate(macro.cycles):
        rise = macro.rise(index)
        if cycle.ce and cycle.tm:
            if end is not None:
                when = rsmeas.crossing(*tmr, vdd / 2, "fall", rise, macro.rise(index + 1))
                if when is None or not any(span[0] <= when <= span[1] for span in bounded):
                    raise rsmeas.MeasureError(f"the test pulse of cycle {index} did not end inside its step-bounded "
                                              f"{1e9 * end:.3g} ns")
            for q, qb in cells:
                for when in flips(q[0], q[1], qb[1], rise, macro.rise(index + 1)):
                    if not any(span[0] <= when <= span[1] for span in bounded):
                        raise rsmeas.MeasureError(f"a cell flipped {1e9 * (when - rise):.3g} ns into the test pulse of "
                                                  f"cycle {index}, outside its step-bounded spans")
            continue
        if not cycle.ce or cycle.we or cycle.tm:
            continue
        for name, wave in (("WLEN", wlen), ("SAE", sae)):
            when = rsmeas.crossing(*wave, vdd / 2, "rise", rise, macro.fall(index)) if wave else None
            if when is not None and not rise + window[0] < when < rise + window[1] and index not in outside:
                outside.append(index)
                message = message or (f"{name} rose {1e9 * (when - rise):.3g} ns after the edge of cycle {index}, outside "
                                      f"the step-bounded window of {1e9 * window[0]:.3g} to {1e9 * window[1]:.3g} ns")
    if outside:
        raise Unbounded(message, outside)


def _pwl(points, vdd):
    """A PWL of levels that change with 100 ps edges, from (time, level) steps."""
    words, last = ["0", f"{points[0][1] * vdd:.4g}"], points[0][1]
    for when, level in points[1:]:
        if level != last:
            words += [f"{when:.6g}", f"{last * vdd:.4g}", f"{when + EDGE:.6g}", f"{level * vdd:.4g}"]
            last = level
    return "pwl(" + " ".join(words) + ")"


# STEP BOUND
# Inside a window a capacitor driven by a sine and another driven by the cosine hold the step by
# ngspice's truncation-error control. With 0.1 V of swing on 0.9 V the step came to at most 0.36
# of the sine's period, so the period is set to 1 / SINE_SPEED bounds and steps come to about
# 0.9 of the bound. Corners of a PWL did the same job before, but ngspice restarts at a tenth of
# the gap after each corner, which made about four points a gap and twice the points of this.
SINE_SPEED = 0.40
GATE_LEAD = 20e-12


def step_bound(windows, step, scale=1.0):
    """Sources that hold the transient's step inside each window to step and leave it free
    elsewhere. A window (start, stop, own) takes its own step; every step is multiplied by scale."""
    groups = {}
    for window in sorted(windows):
        start, stop = window[:2]
        bound = (window[2] if len(window) > 2 else step) * scale
        spans = groups.setdefault(bound, [])
        if spans and start - GATE_LEAD <= spans[-1][1] + GATE_LEAD:
            spans[-1][1] = max(spans[-1][1], stop)
        else:
            spans.append([start, stop])
    lines = ["* STEP BOUND"] if groups else []
    for number, (bound, spans) in enumerate(sorted(groups.items())):
        corners = ["0 0"]
        for start, stop in spans:
            if start - GATE_LEAD > 0:
                corners += [f"{start - GATE_LEAD:.10g} 0", f"{start - GATE_LEAD / 2:.10g} 1"]
            else:
                corners = ["0 1"]
            corners += [f"{stop + GATE_LEAD / 2:.10g} 1", f"{stop + GATE_LEAD:.10g} 0"]
        lines.append(f"vgate{number} gate{number} 0 pwl(")
        lines += ["+ " + " ".join(corners[index:index + 8]) for index in range(0, len(corners), 8)]
        lines.append("+ )")
        speed = f"{2 * SINE_SPEED / bound:.6g} * pi"
        lines += [f"bsine{number} sine{number} 0 v = 0.9 + 0.1 * v(gate{number}) * sin({speed} * time)",
                  f"bcosine{number} cosine{number} 0 v = 0.9 + 0.1 * v(gate{number}) * cos({speed} * time)",
                  f"csine{number} sine{number} 0 1p", f"ccosine{number} cosine{number} 0 1p"]
    return lines


def longest_step(time, windows, step, scale=1.0):
    """Longest step that overlaps a window, as a share of that window's bound."""
    worst = 0.0
    for window in windows:
        start, stop = window[:2]
        bound = (window[2] if len(window) > 2 else step) * scale
        for earlier, later in zip(time, time[1:]):
            if later > start and earlier < stop:
                worst = max(worst, (later - earlier) / bound)
    return worst


def check_steps(time, windows, step, scale=1.0, span="a decision window"):
    """Fail a run in which a step that touches a window is longer than that window's bound."""
    longest = longest_step(time, windows, step, scale)
    if longest > 1:
        raise rsmeas.MeasureError(f"a step inside {span} came to {longest:.3g} times its bound")


def pin_waves(macro, initial_pd=0):
    """Levels of every input pin. Inputs change a quarter period before each rising edge."""
    setup = macro.period / 4
    waves = {name: [(0.0, 0)] for name in ["CE", "WE", "TM", "PD"] + [f"A{b}" for b in range(4)] + [f"D{b}" for b in range(WIDTH)]}
    waves["PD"] = [(0.0, initial_pd)]
    for index, cycle in enumerate(macro.cycles):
        when = macro.rise(index) - setup
        levels = {"CE": cycle.ce, "WE": cycle.we, "TM": cycle.tm, "PD": cycle.pd}
        levels |= {f"A{b}": cycle.addr >> b & 1 for b in range(4)}
        levels |= {f"D{b}": cycle.data >> b & 1 for b in range(WIDTH)}
        for name, level in levels.items():
            waves[name].append((when, level))
    clock = [(0.0, 0)]
    for index in range(len(macro.cycles)):
        clock += [(macro.rise(index), 1), (macro.fall(index), 0)]
    waves["CLK"] = clock
    for bit in range(3):
        waves[f"TRIM{bit}"] = [(0.0, macro.trim >> bit & 1)]
    return waves


def macro_deck(where, macro, analysis, initial_pd=0, waves=None, window=None):
    """The whole macro with every digital pin through a buf_2 (CLK through macro.clock), supplies
    through 1 ohm, Q loaded."""
    waves = waves or pin_waves(macro, initial_pd)
    pins = ["CLK", "CE", "WE", "TM"] + [f"A{b}" for b in range(4)] + [f"D{b}" for b in range(WIDTH)]
    pins += [f"Q{b}" for b in range(WIDTH)] + ["PD", "TRIM0", "TRIM1", "TRIM2", "RDY", "TOK"]
    # KLU halves the run time of the whole macro against the default sparse solver.
    lines = [includes(where, SPICE), ".option klu"]
    lines += ["* SUPPLIES", "vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 1", "vvddm vddm_src 0 {vdd}", "rvddm vddm_src vddm 1",
              "vdrv vdrv 0 {vdd}"]
    lines.append("* PIN DRIVERS")
    for name, points in waves.items():
        lines.append(f"vs_{name.lower()} s_{name.lower()} 0 {_pwl(points, where.vdd)}")
        driver = macro.clock if name == "CLK" else "sky130_fd_sc_hd__buf_2"
        lines.append(f"xb_{name.lower()} s_{name.lower()} 0 0 vdrv vdrv {name.lower()} {driver}")
    lines.append("* OUTPUT LOADS")
    for bit in range(WIDTH):
        lines += [f"xl_q{bit} q{bit} 0 0 vdrv vdrv ql{bit} sky130_fd_sc_hd__buf_2", f"cl_q{bit} q{bit} 0 10f"]
    lines += ["xl_rdy rdy 0 0 vdrv vdrv rdyl sky130_fd_sc_hd__buf_2", "xl_tok tok 0 0 vdrv vdrv tokl sky130_fd_sc_hd__buf_2"]
    lines.append("* MACRO")
    lines.append("xr vdd vddm 0 " + " ".join(pin.lower() for pin in pins) + " retsnap")
    lines += macro.extra
    windows = macro.decisions(window or macro.window(where.name), test_end(where.name))
    lines += step_bound(windows, DECISION_STEP, step_scale())
    lines += [analysis]
    return "\n".join(lines)


def word_nodes():
    return [f"q{bit}" for bit in range(WIDTH)]


def read_word(waves, when, vdd):
    """The word on Q at one time, or None where a bit sits between the rails."""
    word = 0
    for bit in range(WIDTH):
        level = rsmeas.level_at(*waves[f"q{bit}"], when)
        if 0.2 * vdd < level < 0.8 * vdd:
            return None
        word |= (level > vdd / 2) << bit
    return word


def run_macro(where, macro, tag, vectors, step=None, initial_pd=1, waves=None, options="", cells=()):
    """Transient of the whole macro; returns {vector: (t, v)} read from wrdata. cells are
    (q, qb) node pairs whose flips in a test pulse must fall inside its bound."""
    scale = step_scale()
    maximum = (step or macro.period / 40) * scale
    window = macro.window(where.name)
    extra = ["xr.wlen", "xr.sae", "xr.tmr"] + [node for pair in cells for node in pair]
    vectors = list(vectors) + [name for name in dict.fromkeys(extra) if name not in vectors]
    wanted = " ".join(name if name.startswith("i(") else f"v({name})" for name in vectors)
    # Only the measured vectors are kept: the whole macro's every node over a long run takes
    # gigabytes, and several such runs at once were killed for memory.
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"option {options}" if options else "",
               f"save {wanted}", f"tran 5p {macro.stop():.6g} 0 {maximum:.4g}", f"wrdata {tag}.dat {wanted}",
               "quit", ".endc"]
    ngspice(where, tag, macro_deck(where, macro, "\n".join(control), initial_pd, waves, window))
    found = read_single(where.folder / f"{tag}.dat", vectors, macro.stop())
    end = test_end(where.name)
    check_steps(found[vectors[0]][0], macro.decisions(window, end), DECISION_STEP, scale)
    try:
        check_bounded(macro, window, found["xr.sae"], where.vdd, found["xr.tmr"], end,
                      [(found[q], found[qb]) for q, qb in cells], found["xr.wlen"])
    except Unbounded as error:
        error.waves = found
        raise
    return found


def read_single(path, vectors, stop=None):
    """A wrdata file written with one time column and the vector names on its first line.

    With stop, a run that ended before it is an error, since ngspice can end a transient early
    without a message."""
    try:
        lines = [line for line in path.read_text().split("\n") if line.strip()]
        table = [list(map(float, line.split())) for line in lines[1:]]
    except (OSError, ValueError) as error:
        raise rsmeas.MeasureError(f"cannot read {path}: {error}") from None
    if len(table) < 2 or any(len(row) != len(vectors) + 1 for row in table):
        raise rsmeas.MeasureError(f"{path} does not hold {len(vectors)} vectors")
    time = [row[0] for row in table]
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise rsmeas.MeasureError(f"{path} ends at {time[-1]:.4g} s, before the run's end at {stop:.4g} s")
    return {name: (time, [row[index + 1] for row in table]) for index, name in enumerate(vectors)}


# HEADER AND ARRAY IN POWER-DOWN

def pattern_word(row):
    """A distinct word in every row."""
    return (row * 0x1111) ^ 0x5A5A


def cell_nodesets(where, prefix, high, words=pattern_word, hold_low=False):
    """The stored pattern as a nodeset on the high node of each cell. With hold_low the low node
    is also held at 0 by .ic through a transient's operating point.

    The low node is left free otherwise, because ngspice forces each nodeset or .ic node by
    clearing its matrix row against every node of the circuit, in each iteration where the
    force applies. The 256 .ic nodes held through every iteration made the array's operating
    point take 45 s of CPU at tt, and the high nodes alone take about 20 s.
    """
    lines = []
    for row in range(ROWS):
        for bit in range(WIDTH):
            one = words(row) >> bit & 1
            q, qb = where.cell(bit, row, "q", prefix), where.cell(bit, row, "qb", prefix)
            high_node, low_node = (q, qb) if one else (qb, q)
            lines.append(f".nodeset v({high_node})={high}")
            if hold_low:
                lines.append(f".ic v({low_node})=0")
    return lines


def cell_vectors(where=None):
    """Both storage nodes of every cell, as vectors for a save line."""
    return " ".join(f"v({_node(where, bit, row, 'q')}) v({_node(where, bit, row, 'qb')})" for bit in range(WIDTH) for row in range(ROWS))


def array_deck(where, trim=0b100, pd="{vdd}", analysis="", ramp=None, mismatch=False, klu=False):
    """Header and 16 slices as in power-down: bitlines floating, every control at its power-down level.

    The header's own VDD is fed from vhdr and rs_wdref's from vwdref, so the retention current of
    array, replica column and header is I(vvddm) + I(vhdr) + I(vwdref). With
    ramp, every supply rises from 0 over that many seconds and PD follows the supply. With
    mismatch, the kit's mismatch is switched on with the seed of signoff's header, and every
    deck built here draws the same devices because the instances keep one order. KLU serves the
    power-up, which has no operating point: in scratch runs at tt with the earlier breakpoint
    grid it took 7 CPU minutes with KLU and was unfinished after 9 without. An operating point
    is slower with it (58 s against 51 s at tt), and with mismatch at ff_hot it fell into gmin
    stepping and took about 10 minutes against 2 (wall times on a shared machine).
    """
    def supply(name, node):
        if ramp:
            return f"{name} {node} 0 pwl(0 0 {ramp:.4g} {where.vdd})"
        return f"{name} {node} 0 {{vdd}}"

    lines = [includes(where, ["rs_slice"])] + ([".option klu"] if klu else [])
    if mismatch:
        lines.append(".param mc_mm_switch=1")
    lines += [supply("vvddm", "vddm"), supply("vhdr", "vddh"), supply("vwdref", "vddref"), supply("vvdd", "vdd"),
              supply("vdrv", "vdrv")]
    levels = {"pd": 1, "pchb": 1, "wd": 0, "wdb": 1, "tmr": 0, "wen": 0, "sae": 0, "din": 0, "wl": 0}
    levels |= {f"trim{bit}": trim >> bit & 1 for bit in range(3)}
    for name, level in levels.items():
        if ramp:
            source = f"pwl(0 0 {ramp:.4g} {where.vdd * level})"
        else:
            source = f"{where.vdd * level}"
        lines.append(f"vs_{name} s_{name} 0 {source}")
        lines.append(f"xb_{name} s_{name} 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2")
    lines.append("xhdr vddm vvdd pd trim0 trim1 trim2 rdy vddh 0 rs_header")
    # The replica column sits on VVDD too, and its reset holds WDG at VSS while WD is low.
    lines.append("xref wd wdb tmr wdg frozen vddref vvdd 0 rs_wdref")
    wl = " ".join(["wl"] * ROWS)
    for bit in range(WIDTH):
        lines.append(f"xs{bit} {wl} pchb wd wdb wdg wen sae din sao{bit} saob{bit} vdd vvdd 0 rs_slice")
    lines.append(analysis)
    return "\n".join(lines)


def header_nodes(where, trim, load=1e9):
    """Node voltages of the header alone at PD = 1, loaded by a resistor (ohm) in place of the array.

    A DC point of header and array started from nothing falls back to source stepping, which
    leaves every cell metastable and can land the clamp in its zero-current state, so the
    header's own point seeds the full one.
    """
    lines = [includes(where), "vvddm vddm 0 {vdd}", "vhdr vddh 0 {vdd}", "vpd pd 0 {vdd}"]
    lines += [f"vtrim{bit} trim{bit} 0 {where.vdd * (trim >> bit & 1)}" for bit in range(3)]
    lines += ["xhdr vddm vvdd pd trim0 trim1 trim2 rdy vddh 0 rs_header", f"rload vvdd 0 {load:.4g}",
              f".nodeset v(xhdr.pb)={where.vdd - 0.9:.3g} v(xhdr.nb)=0.45 v(xhdr.ref)=1.3",
              ".control", "op", "print all", "quit", ".endc"]
    text = ngspice(where, f"header_{trim}", "\n".join(lines))
    found = {name: float(value) for name, value in re.findall(r"(?m)^(xhdr\.\w+|vvdd) = (\S+)$", text)}
    if "vvdd" not in found:
        raise rsmeas.MeasureError("the header's operating point printed no VVDD")
    return found


def power_down_nodesets(where, trim, prefix="", hold_low=False, words=pattern_word, load=1e9):
    """Nodesets of header, VVDD and the stored pattern for a DC point in power-down, from the
    header's own point with load (ohm) in place of the array."""
    found = header_nodes(where, trim, load)
    level = found.pop("vvdd")
    lines = [".nodeset " + " ".join(f"v({prefix}{name})={value:.5g}" for name, value in found.items())]
    lines.append(f".nodeset v({prefix}vvdd)={level:.5g}")
    # The floating bitlines need a start too, or the point falls back to gmin stepping and
    # leaves the cells metastable.
    lines += [f".nodeset v({prefix}xs{bit}.bl)={level:.4g} v({prefix}xs{bit}.blb)={level:.4g}" for bit in range(WIDTH)]
    return lines + cell_nodesets(where, prefix, round(level, 4), words, hold_low)


@dataclass
class Settled:
    """A power-down point and the transient that checks it."""

    start: float                            # VVDD at the operating point, V
    vvdd: float                             # VVDD at the end of the check, V
    current: float                          # retention current at the end, A
    slope: float                            # V/s over the last half of the check
    undecided: int                          # cells whose nodes end less than 0.1 V apart
    text: str                               # the run's log
    ok: bool                                # settled below 1 mV/ms with every cell decided
    drawn: dict = field(default_factory=dict)   # current of each supply in RETENTION_SUPPLIES, A


# Supplies of the retention current: the array's VDDM, the header's own VDD and rs_wdref's VDD.
RETENTION_SUPPLIES = ("vvddm", "vhdr", "vwdref")


# Notes that ngspice prints when Newton from the nodesets failed and it stepped gmin or sources.
FALLBACK = re.compile(r"(?m)^Note: (Starting (dynamic gmin|true gmin|source) stepping|Transient op started)")


def fell_back(text):
    """Whether a run's operating point came from gmin or source stepping rather than Newton."""
    return FALLBACK.search(text) is not None


def power_down_run(where, trim, tag, control, mismatch=False, words=pattern_word, holds=(False, True), load=1e9):
    """One deck of header and array at a power-down point; control must print the undecided count.
    It is a list of control lines, or a function of hold_low that returns one.

    The point is first seeded on the high nodes alone. Where Newton fails from there, ngspice
    steps gmin and can leave every cell metastable (code 011 at ss_cold), so the run is
    repeated with each low node held by .ic as well, which costs about twice the CPU. load is
    the resistor that stands for the array in the header's own point, which seeds VVDD.
    """
    for hold_low in holds:
        lines = power_down_nodesets(where, trim, hold_low=hold_low, words=words, load=load)
        if mismatch:
            # With mismatch the first Newton run needs more than the default 100 iterations,
            # after which ngspice falls into dynamic gmin stepping, unfinished after 7 minutes
            # at ff_hot.
            lines.append(".option itl1=1000")
        analysis = lines + (control(hold_low) if callable(control) else control)
        text = ngspice(where, f"{tag}_held" if hold_low else tag, array_deck(where, trim, analysis="\n".join(analysis), mismatch=mismatch))
        if not fell_back(text) and read_undecided(text) == 0:
            break
    return text


def settled_array(where, trim=0b100, tag="settle", stop=100e-6, mismatch=False, probes=(), words=pattern_word, holds=(False, True)):
    """Settled VVDD in power-down from a DC operating point, checked by a transient started there.

    The point counts as settled when VVDD moves less than 1 mV/ms over the last half of the run
    and no cell is left undecided. words gives the stored word of each row, and probes are
    control lines run after the transient; they can read the cells but no other node.
    """
    # Only VVDD, the supplies and the cells are kept: the control lines that read the cells
    # look each vector up by name, which took 23 s at tt with every node of the array saved.
    currents = " ".join(f"i({name})" for name in RETENTION_SUPPLIES)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save v(vvdd) {currents} {cell_vectors(where)}",
               f"tran {stop / 200:.4g} {stop:.4g} 0 {stop / 20:.4g}", f"wrdata {tag}.dat v(vvdd) {currents}"]
    control += undecided_lines(where) + list(probes) + ["quit", ".endc"]
    text = power_down_run(where, trim, tag, control, mismatch, words, holds)
    waves = read_single(where.folder / f"{tag}.dat", ["vvdd"] + list(RETENTION_SUPPLIES), stop)
    time, vvdd = waves["vvdd"]
    steady, slope = rsmeas.settled(time, vvdd, stop / 2, 1.0)
    undecided = read_undecided(text)
    drawn = supply_draw(waves)
    return Settled(vvdd[0], vvdd[-1], sum(drawn.values()), slope, undecided, text, steady and undecided == 0, drawn)


def supply_draw(waves):
    """Current drawn from each retention supply at the end of a run, A. ngspice counts a source's
    current into its positive node, so a supply that delivers current reads negative."""
    drawn = {}
    for name in RETENTION_SUPPLIES:
        if name not in waves or not waves[name][1]:
            raise rsmeas.MeasureError(f"the run holds no current of {name}")
        drawn[name] = -waves[name][1][-1]
    return drawn


def _node(where, bit, row, node):
    return where.cell(bit, row, node) if where is not None else f"xs{bit}.xc{row}.{node}"


def undecided_lines(where=None, transient=True):
    """Control lines that count the cells whose nodes end less than 0.1 V apart. After an
    operating point (transient False) each vector holds one value and takes no index."""
    lines = ["let last = length(time) - 1"] if transient else []
    lines.append("let undecided = 0")
    index = "[last]" if transient else ""
    for bit in range(WIDTH):
        for row in range(ROWS):
            q, qb = _node(where, bit, row, "q"), _node(where, bit, row, "qb")
            lines.append(f"let undecided = undecided + (abs(v({q}){index} - v({qb}){index}) lt 0.1)")
    return lines + ["print undecided"]


def read_undecided(text):
    """The count printed by undecided_lines, from a run's log."""
    found = re.findall(r"(?m)^undecided = (\S+)$", text)
    if len(found) != 1:
        raise rsmeas.MeasureError(f"the run printed {len(found)} counts of undecided cells, not one")
    try:
        count = float(found[0])
    except ValueError:
        raise rsmeas.MeasureError(f"the count of undecided cells reads {found[0]}") from None
    if not 0 <= count <= WIDTH * ROWS or count != round(count):
        raise rsmeas.MeasureError(f"the count of undecided cells reads {found[0]}")
    return int(count)


def word_lines(where=None):
    """Control lines that print the word each row holds at the end of a run (bit set where q is high)."""
    lines = ["let last = length(time) - 1"]
    for row in range(ROWS):
        lines.append(f"let word{row} = 0")
        for bit in range(WIDTH):
            q, qb = _node(where, bit, row, "q"), _node(where, bit, row, "qb")
            lines.append(f"let word{row} = word{row} + {1 << bit} * (v({q})[last] gt v({qb})[last])")
    return lines + ["print " + " ".join(f"word{row}" for row in range(ROWS))]


def read_words(text):
    """The words printed by word_lines, from a run's log, as a list by row."""
    found = dict(re.findall(r"(?m)^word(\d+) = (\S+)$", text))
    words = []
    for row in range(ROWS):
        try:
            word = float(found[str(row)])
        except (KeyError, ValueError):
            raise rsmeas.MeasureError(f"the run printed no word for row {row}") from None
        if not 0 <= word < 1 << WIDTH or word != round(word):
            raise rsmeas.MeasureError(f"the word of row {row} reads {found[str(row)]}")
        words.append(int(word))
    return words


"""Power-down release to the first correct read of retained data, with PD released in either clock phase."""

import rsbench
import rsmeas
from rsbench import Cycle

ROW = 9
# Eight cycles cover 140 ns after release, twice the wake-up seen at any corner. A wake-up
# later than that reads as a failure, which is stricter than the limit, and keeps the bench short.
CYCLES = 8
# Every wake-up seen ends in the fifth cycle, so the releases run on five cycles first and again
# on eight only where either found no wake-up. The cycles up to the read are the same in both.
FIRST_CYCLES = 5
PHASES = ("low", "high")
# The operating point in power-down fails its first Newton run and is found by gmin stepping,
# which starts afresh, so the first run is skipped. At tt the point and the run that follows were
# the same to the last digit, and the point took 80 s in place of 135 s.
OPTIONS = "noopiter"


# STIMULUS

def release_time(macro, phase):
    """PD falls 5 ns before the second rising edge, or 2 ns after it."""
    return macro.rise(1) - 5e-9 if phase == "low" else macro.rise(1) + 2e-9


def pd_points(macro, phase):
    return [(0.0, 1), (release_time(macro, phase), 0)]


def pd_vector(macro, phase, vdd):
    """PD's PWL as the vector that ngspice's alter takes."""
    return "[ " + rsbench._pwl(pd_points(macro, phase), vdd)[4:-1] + " ]"


def release_control(macro, phases, vectors, vdd, maximum, tag, options=""):
    """One transient for each release. PD's source is altered between them, so the macro is
    loaded once; each transient finds its own power-down operating point from the same nodesets."""
    wanted = " ".join(f"v({name})" for name in vectors)
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    if options:
        lines.append(f"option {options}")
    lines.append(f"save {wanted}")
    for phase in phases:
        lines += [f"alter @vs_pd[pwl] = {pd_vector(macro, phase, vdd)}",
                  f"tran 5p {macro.stop():.6g} 0 {maximum:.4g}", f"wrdata {tag}_{phase}.dat {wanted}", "destroy all"]
    return lines + ["quit", ".endc"]


def run_releases(where, macro, vectors):
    """{phase: waveforms} of both releases, each checked for its step bound and its reads' windows."""
    scale = rsbench.step_scale()
    window = rsbench.read_window(where.name)
    end = rsbench.test_end(where.name)
    vectors = list(vectors) + [name for name in ("xr.wlen", "xr.sae", "xr.tmr") if name not in vectors]
    waves_in = rsbench.pin_waves(macro, initial_pd=1)
    waves_in["PD"] = pd_points(macro, PHASES[0])
    tag = f"wake{len(macro.cycles)}"
    control = release_control(macro, PHASES, vectors, where.vdd, macro.period / 40 * scale, tag, OPTIONS)
    rsbench.ngspice(where, tag, rsbench.macro_deck(where, macro, "\n".join(control), 1, waves_in, window))
    found = {}
    for phase in PHASES:
        waves = rsbench.read_single(where.folder / f"{tag}_{phase}.dat", vectors, macro.stop())
        rsbench.check_steps(waves[vectors[0]][0], macro.decisions(window, end), rsbench.DECISION_STEP, scale)
        rsbench.check_bounded(macro, window, waves["xr.sae"], where.vdd, waves["xr.tmr"], end, wlen=waves["xr.wlen"])
        found[phase] = waves
    return found


# MEASUREMENT

def wake_time(waves, macro, release, word, vdd):
    """t_wake in seconds, or None, the count of word lines opened before RDY, and VVDD's drift before release."""
    half = vdd / 2
    vvdd = waves["xr.vvdd"]
    drift = abs(rsmeas.level_at(*vvdd, release - 0.5e-9) - vvdd[1][0])
    ready = rsmeas.crossing(*waves["rdy"], half, "rise", release)
    early = sum(rsmeas.crossing(*waves[f"xr.wl{row}"], half, "rise", 0, ready if ready else macro.stop()) is not None
                for row in range(rsbench.ROWS))
    # A Q that already holds the word at release could pass a read that never happened.
    if rsbench.read_word(waves, release, vdd) in (word, None):
        return None, early, drift
    for index in range(1, len(macro.cycles)):
        start, stop = macro.rise(index), macro.rise(index + 1)
        if start < release or rsmeas.crossing(*waves["xr.sae"], half, "rise", start, stop) is None:
            continue
        if rsbench.read_word(waves, stop - 0.05 * macro.period, vdd) != word:
            continue
        edges = [rsmeas.crossing(*waves[f"q{bit}"], half, "rise" if word >> bit & 1 else "fall", start, stop)
                 for bit in range(rsbench.WIDTH)]
        done = max((edge for edge in edges if edge is not None), default=stop)
        return done - release, early, drift
    return None, early, drift


def main():
    where = rsbench.corner()
    word = rsbench.pattern_word(ROW)

    # The stored words and a Q that holds the complement of the word read after release.
    trim = rsbench.Macro().trim
    extra = rsbench.power_down_nodesets(where, trim, prefix="xr.", hold_low=True)
    for bit in range(rsbench.WIDTH):
        one = word >> bit & 1
        extra.append(f".ic v(xr.xio{bit}.qi)={0 if one else where.vdd} v(xr.xio{bit}.qbi)={where.vdd if one else 0}")
    vectors = rsbench.word_nodes() + [f"xr.wl{row}" for row in range(rsbench.ROWS)] + ["xr.sae", "rdy", "xr.vvdd"]

    for cycles in (FIRST_CYCLES, CYCLES):
        macro = rsbench.Macro(cycles=[Cycle(ce=1, addr=ROW) for _ in range(cycles)], trim=trim, extra=extra)
        runs = run_releases(where, macro, vectors)
        results = {phase: wake_time(runs[phase], macro, release_time(macro, phase), word, where.vdd) for phase in PHASES}
        if all(seconds is not None for seconds, _, _ in results.values()):
            break
    rsbench.figure("cycles_run", len(macro.cycles))

    worst, early, drift = 0.0, 0, 0.0
    for phase in PHASES:
        seconds, opened, moved = results[phase]
        rsbench.figure(f"t_wake_{phase}_ns", 1e9 * seconds if seconds is not None else rsmeas.FAIL_TIME_NS)
        worst = max(worst, seconds if seconds is not None else rsmeas.FAIL_TIME_NS * 1e-9)
        early += opened
        drift = max(drift, moved)
    rsbench.figure("wl_before_rdy", early)
    rsbench.figure("vvdd_drift_mv", 1e3 * drift)
    # A level that moved before release was not the settled one, so the figure is void.
    rsbench.figure("t_wake_ns", 1e9 * worst if drift < 2e-3 else rsmeas.FAIL_TIME_NS)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"wakeup: {error}")

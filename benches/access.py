"""Read access of the whole macro: reads of 1 and of 0 on every bit, word line to SAO or SAOB."""

import rsbench
import rsmeas
from rsbench import Cycle

ONES_ROW, ZEROS_ROW = 3, 12
LEAST_SPLIT = 0.1
NO_SPLIT_MV = 1e4      # no read reached SAE, so both split rows fail


def main():
    where = rsbench.corner()
    wake = [Cycle(pd=1)] + [Cycle() for _ in range(4)]
    body = wake + [Cycle(ce=1, we=1, addr=ONES_ROW, data=0xFFFF), Cycle(ce=1, we=1, addr=ZEROS_ROW, data=0x0000),
                   Cycle(ce=1, addr=ONES_ROW), Cycle(), Cycle(ce=1, addr=ZEROS_ROW), Cycle()]
    reads = {len(wake) + 2: (ONES_ROW, 1), len(wake) + 4: (ZEROS_ROW, 0)}
    macro = rsbench.Macro(cycles=body)
    bits = range(rsbench.WIDTH)
    vectors = [f"xr.wl{ONES_ROW}", f"xr.wl{ZEROS_ROW}", "xr.sae"] + [f"xr.sao{bit}" for bit in bits] + [
        f"xr.saob{bit}" for bit in bits] + [f"xr.xs{bit}.{line}" for bit in bits for line in ("bl", "blb")] + rsbench.word_nodes()
    # A read whose latch decided outside the step-bounded window cannot be trusted, so it
    # counts as a wrong read (an SAE chain that fires early shows this way).
    try:
        waves, unbounded = rsbench.run_macro(where, macro, "access", vectors), []
    except rsbench.Unbounded as error:
        print(f"access: {error}", flush=True)
        waves, unbounded = error.waves, error.cycles

    worst, splits, wrong = 0.0, [], 0
    for index, (row, data) in reads.items():
        if index in unbounded:
            wrong += rsbench.WIDTH
            continue
        start, stop = macro.rise(index), macro.fall(index)
        sae = rsmeas.crossing(*waves["xr.sae"], where.vdd / 2, "rise", start, stop)
        row_open = rsmeas.crossing(*waves[f"xr.wl{row}"], where.vdd / 2, "rise", start, stop)
        # A sense amplifier fired ahead of its row, or on less than the split it needs, reads
        # by chance, so every such bit counts as wrong whatever it returned.
        if sae is None or row_open is None or sae < row_open:
            wrong += rsbench.WIDTH
            continue
        for bit in bits:
            bl = rsmeas.level_at(*waves[f"xr.xs{bit}.bl"], sae)
            blb = rsmeas.level_at(*waves[f"xr.xs{bit}.blb"], sae)
            gap = (bl - blb) if data else (blb - bl)
            splits.append(gap)
            seconds, _ = rsmeas.read_access(waves[f"xr.wl{row}"], waves[f"xr.sao{bit}"], waves[f"xr.saob{bit}"], data, where.vdd, start, stop)
            if seconds is None or gap < LEAST_SPLIT:
                wrong += 1
                continue
            worst = max(worst, seconds)
        # Q is checked a cycle after the read, past an idle cycle.
        word = rsbench.read_word(waves, macro.rise(index + 2) - 0.05 * macro.period, where.vdd)
        wrong += word != (0xFFFF if data else 0x0000)

    rsbench.figure("t_access_ns", rsmeas.FAIL_TIME_NS if wrong else 1e9 * worst)
    rsbench.figure("wrong_reads", wrong)
    rsbench.figure("split_mv", 1e3 * min(splits) if splits and not wrong else 0.0)
    rsbench.figure("split_max_mv", 1e3 * max(splits) if splits else NO_SPLIT_MV)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"access: {error}")

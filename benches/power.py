"""Supply current at 10 MHz with alternating writes and reads of 0x5555 and 0xAAAA."""

import rsbench
import rsmeas
from rsbench import Cycle

PERIOD = 100e-9
ROW = 5
WARM = 4
MEASURED = 4


def main():
    where = rsbench.corner()
    wake = [Cycle(pd=1)] + [Cycle() for _ in range(4)]
    words = [0x5555, 0xAAAA]
    traffic = []
    for index in range(WARM + MEASURED + 1):
        word = words[index // 2 % 2]
        traffic.append(Cycle(ce=1, we=1, addr=ROW, data=word) if index % 2 == 0 else Cycle(ce=1, addr=ROW))
    macro = rsbench.Macro(period=PERIOD, cycles=wake + traffic)
    vectors = ["i(vvdd)", "i(vvddm)"] + rsbench.word_nodes()
    waves = rsbench.run_macro(where, macro, "power", vectors)

    start = macro.rise(len(wake) + WARM)
    time = waves["i(vvdd)"][0]
    # ngspice gives a source's current flowing into its plus node, so the draw is its negative.
    draw = [[-value for value in waves[name][1]] for name in ("i(vvdd)", "i(vvddm)")]
    average = rsmeas.average_current(time, draw, PERIOD, start, MEASURED)

    wrong = 0
    for index in range(len(wake), len(macro.cycles) - 1):
        cycle = macro.cycles[index]
        if not cycle.we:
            want = macro.cycles[index - 1].data
            wrong += rsbench.read_word(waves, macro.rise(index + 1) - 0.05 * PERIOD, where.vdd) != want
    rsbench.figure("wrong_reads", wrong)
    rsbench.figure("i_avg_ua", 1e6 * average if not wrong else 1e6)


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"power: {error}")

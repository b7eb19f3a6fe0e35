"""Supply current of the power bench's row stimulus (CLK through a clkbuf_4), split by block group."""

import re

import power
import rsbench
import rsmeas

# Block group of each subcircuit that the top instantiates, and the label of its row.
GROUPS = {"rs_slice": "slices", "rs_ctrl": "ctrl", "rs_dio": "dio", "rs_rowdec": "rowdec", "rs_header": "header",
          "rs_wdref": "replica"}
LABELS = {"slices": "16 slices", "ctrl": "rs_ctrl", "dio": "16 rs_dio", "rowdec": "rs_rowdec",
          "header": "rs_header (VDD pin)", "replica": "rs_wdref (VDD pin)", "other": "other blocks (VDD pin)",
          "vddm": "VDDM (header and array)"}


def split_top(text):
    """The top subcircuit with the VDD pin of every instance on a net of its group, each net fed
    from VDD through a 0 V source of its own, vsense_GROUP."""
    joined = re.sub(r"\n\+", " ", text)
    lines, groups = [], []
    for line in joined.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            group = GROUPS.get(words[-1].lower(), "other")
            pins = [index for index, word in enumerate(words[1:-1], 1) if word.lower() == "vdd"]
            if len(pins) != 1:
                raise rsmeas.MeasureError(f"instance {words[0]} has {len(pins)} VDD pins, not one")
            words[pins[0]] = f"vdd_{group}"
            groups.append(group)
            line = " ".join(words)
        lines.append(line)
    if not groups:
        raise rsmeas.MeasureError("the top subcircuit holds no instance")
    groups = list(dict.fromkeys(groups))
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt retsnap "))
    sources = ["* GROUP SUPPLIES"] + [f"vsense_{group} VDD vdd_{group} 0" for group in groups]
    return "\n".join(lines[:start + 1] + sources + lines[start + 1:]), groups


def table(found):
    """Markdown rows of average current and charge per cycle kind, and their sum."""
    rows = ["| Blocks | Current (uA) | Write cycle (pC) | Read cycle (pC) |", "|---|---|---|---|"]
    for group in sorted(found, key=list(LABELS).index):
        average, charges = found[group]
        rows.append(f"| {LABELS[group]} | {1e6 * average:.2f} | {1e12 * charges['write']:.3f} | {1e12 * charges['read']:.3f} |")
    total = [sum(values) for values in zip(*[(average, charges["write"], charges["read"]) for average, charges in found.values()])]
    rows.append(f"| Sum | {1e6 * total[0]:.2f} | {1e12 * total[1]:.3f} | {1e12 * total[2]:.3f} |")
    return "\n".join(rows)


def main():
    where = rsbench.corner()
    text, groups = split_top((rsbench.ROOT / "spice" / "retsnap.spice").read_text())
    copy = where.folder / "retsnap_split.spice"
    copy.write_text(text + "\n")
    where.defined = where.defined | {"retsnap"}

    macro, first = power.traffic()
    macro.extra = [f".include {copy}"]
    sensed = [f"i(v.xr.vsense_{group})" for group in groups]
    vectors = ["i(vvdd)", "i(vvddm)"] + sensed + rsbench.word_nodes()
    waves = rsbench.run_macro(where, macro, "split", vectors)

    time = waves["i(vvdd)"][0]
    start = macro.rise(first)
    spans = power.measured(macro, first)
    # A sense source carries its group's current into its plus node, so its draw is the
    # current itself; the supplies' draws are the negatives of theirs.
    draws = {group: [waves[name][1]] for group, name in zip(groups, sensed)}
    draws["vddm"] = [[-value for value in waves["i(vvddm)"][1]]]
    found = {group: (rsmeas.average_current(time, draw, power.PERIOD, start, power.MEASURED),
                     rsmeas.charge_by_kind(time, draw, spans)) for group, draw in draws.items()}

    supply = [[-value for value in waves[name][1]] for name in ("i(vvdd)", "i(vvddm)")]
    total = rsmeas.average_current(time, supply, power.PERIOD, start, power.MEASURED)
    parts = sum(average for average, _ in found.values())
    wrong = power.wrong_reads(macro, waves, where.vdd)

    (where.folder / "power_split.md").write_text(table(found) + "\n")
    print(table(found), flush=True)
    for group, (average, charges) in found.items():
        rsbench.figure(f"{group}_ua", 1e6 * average)
        rsbench.figure(f"{group}_write_pc", 1e12 * charges["write"])
        rsbench.figure(f"{group}_read_pc", 1e12 * charges["read"])
    rsbench.figure("sum_ua", 1e6 * parts)
    rsbench.figure("i_avg_ua", 1e6 * total)
    rsbench.figure("wrong_reads", wrong)
    if abs(parts - total) > 1e-3 * total:
        raise rsmeas.MeasureError(f"the groups add up to {1e6 * parts:.3f} uA against {1e6 * total:.3f} uA from the supplies")
    if wrong:
        raise rsmeas.MeasureError(f"{wrong} reads returned the wrong word")


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"power_split: {error}")

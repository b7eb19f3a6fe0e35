"""The whole-macro benches must hand ngspice every kit cell that the SPICE levels instantiate."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MACRO_BENCHES = ("function", "detect75", "access", "wakeup", "power")


def kit_cells():
    text = " ".join(path.read_text() for path in (ROOT / "spice").glob("*.spice"))
    text += " " + (ROOT / "benches" / "rsbench.py").read_text()
    return set(re.findall(r"sky130_fd_sc_hd__\w+", text))


def test_macro_benches_list_every_kit_cell():
    config = tomllib.loads((ROOT / "signoff" / "retsnap.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    wanted = kit_cells() | set(config["library"]["cells"]) | {cell["name"] for cell in config.get("cell", [])}
    for name in MACRO_BENCHES:
        listed = set(benches[name]["cell"])
        assert wanted <= listed, f"{name} lacks {sorted(wanted - listed)}"
        assert listed <= wanted, f"{name} lists cells that nothing uses: {sorted(listed - wanted)}"

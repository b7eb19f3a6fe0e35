import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import function  # noqa: E402
import rsbench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_line_nodes_cover_every_column_the_replica_and_wdg():
    nodes = function.line_nodes()
    assert len(nodes) == len(set(nodes)) == 2 * rsbench.WIDTH + 3
    for bit in range(rsbench.WIDTH):
        assert {f"xr.xs{bit}.bl", f"xr.xs{bit}.blb"} <= set(nodes)
    assert {"xr.xref.rbl", "xr.xref.rblb", "xr.wdg"} <= set(nodes)


def test_line_nodes_name_nets_of_the_macro_and_its_blocks():
    flat = (ROOT / "tests" / "cases" / "rs_slice_flat.spice").read_text().lower()
    macro = (ROOT / "spice" / "retsnap.spice").read_text().lower()
    replica = (ROOT / "xschem" / "rs_wdref.sch").read_text().lower()
    assert re.search(r"^xref .* wdg .*rs_wdref$", macro, re.M)
    for node in function.line_nodes():
        *path, net = node.split(".")
        if path[-1].startswith("xs"):
            assert re.search(rf"\s{net}\s", flat), node
        elif path[-1] == "xref":
            assert re.search(rf"lab={net}\b", replica), node
        else:
            assert re.search(rf"\s{net}\s", macro), node

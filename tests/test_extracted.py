import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
UNIT = "sky130_fd_pr__res_xhigh_po_0p69"

CHAIN = f"""* divider, extracted by Magic
.subckt divider TOP BOT VSS
X1 n1 TOP VSS {UNIT} l=10
X2 n1 n2 VSS {UNIT} l=20
X3 BOT n2 VSS {UNIT} l=30
Cw0 n1 VSS 2e-15
Cw1 n2 VSS 4e-15
Cw2 TOP VSS 1e-15
.ends divider
"""


def run_merge(folder, text=None):
    netlist = folder / "in.spice"
    if text is not None:
        netlist.write_text(text)
    return subprocess.run([sys.executable, "-m", "cumora.extracted", str(netlist)], cwd=ROOT, capture_output=True, text=True)


def devices(text):
    return {words[0]: words for words in map(str.split, text.splitlines()) if words and words[0][0] in "Xx"}


def capacitance(text):
    """Total capacitance of each node, in fF."""
    total = {}
    for words in map(str.split, text.splitlines()):
        if words and words[0][0] in "Cc":
            for node in words[1:3]:
                total[node] = total.get(node, 0) + float(words[3]) * 1e15
    return total


# KNOWN CHAIN
def test_three_units_become_one(tmp_path):
    done = run_merge(tmp_path, CHAIN)
    assert done.returncode == 0, done.stderr
    found = devices(done.stdout)
    assert list(found) == ["X1"]
    assert found["X1"][1:5] == ["BOT", "TOP", "VSS", UNIT]
    assert found["X1"][5] == "l=60"
    assert not re.search(r"\bn[12]\b", done.stdout)

    farads = capacitance(done.stdout)
    assert farads["VSS"] == pytest.approx(7.0)
    assert farads["TOP"] == pytest.approx(1.0 + 1.0 + 2.0)
    assert farads["BOT"] == pytest.approx(1.0 + 2.0)


def test_continued_lines_and_suffixes(tmp_path):
    text = CHAIN.replace(f"X2 n1 n2 VSS {UNIT} l=20", "X2 n1 n2 VSS sky130_fd_pr__res_xhigh_po\n+ w=0.69 l=20u")
    text = text.replace(f"{UNIT} l=10", "sky130_fd_pr__res_xhigh_po w=0.69 l=10u").replace(f"{UNIT} l=30", "sky130_fd_pr__res_xhigh_po w=0.69 l=30u")
    done = run_merge(tmp_path, text)
    assert done.returncode == 0, done.stderr
    assert devices(done.stdout)["X1"][5:] == ["w=0.69", "l=60u"]


# KNOWN FINGERS
FINGERS = """* pair, extracted by Magic
.subckt pair D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X1 S G D VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=6 as=7 ps=8 w=10 l=0.5
X2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X3 D S S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X4 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=1
C0 D VSS 1e-15
.ends pair
"""


def test_fingers_become_one(tmp_path):
    done = run_merge(tmp_path, FINGERS)
    assert done.returncode == 0, done.stderr
    found = devices(done.stdout)
    assert sorted(found) == ["X0", "X3", "X4"]
    assert found["X0"][1:6] == ["D", "G", "S", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]
    sizes = dict(word.split("=") for word in found["X0"][6:])
    assert float(sizes["w"]) == 30 and sizes["l"] == "0.5" and sizes["nf"] == "3"
    # X1 is drawn the other way round, so its source junction adds to the drain side
    assert float(sizes["ad"]) == 1 + 7 + 1 and float(sizes["as"]) == 3 + 5 + 3
    assert float(sizes["pd"]) == 2 + 8 + 2 and float(sizes["ps"]) == 4 + 6 + 4
    assert capacitance(done.stdout)["D"] == pytest.approx(1.0)


# NO MERGE
@pytest.mark.parametrize("change", [
    ("Cw0 n1 VSS 2e-15", "XM1 n1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5"),
    ("Cw0 n1 VSS 2e-15", "X4 n1 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=5"),
    (".subckt divider TOP BOT VSS", ".subckt divider TOP BOT VSS n1"),
    (f"X1 n1 TOP VSS {UNIT} l=10", "X1 n1 TOP VSS sky130_fd_pr__res_xhigh_po_1p41 l=10"),
], ids=["switch", "third unit", "port", "width"])
def test_third_connection_is_not_merged(tmp_path, change):
    done = run_merge(tmp_path, CHAIN.replace(*change))
    assert done.returncode == 0, done.stderr
    found = devices(done.stdout)
    assert "l=10" in found["X1"]
    assert "n1" in found["X1"]
    assert "X2" in found and "n2" not in found["X2"]
    assert found["X2"][5] == "l=50"


# FAILURES
def test_missing_file_fails(tmp_path):
    done = run_merge(tmp_path)
    assert done.returncode != 0
    assert "in.spice" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("change", [
    ("Cw2 TOP VSS 1e-15", "Cw2 TOP VSS lots"),
    ("Cw2 TOP VSS 1e-15", "Cw2 TOP"),
    (f"X3 BOT n2 VSS {UNIT} l=30", f"X3 BOT n2 VSS {UNIT}"),
    (f"X3 BOT n2 VSS {UNIT} l=30", f"X3 BOT n2 VSS {UNIT} l="),
    (".subckt divider TOP BOT VSS", "+ TOP BOT VSS"),
    (".ends divider", ""),
    ("Cw2 TOP VSS 1e-15", "%% 12 34"),
    ("Cw2 TOP VSS 1e-15", "XM9 TOP BOT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5"),
    ("Cw2 TOP VSS 1e-15", "XM9 TOP BOT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=wide l=0.5"),
], ids=["value", "short", "no length", "empty length", "continuation", "no ends", "junk", "finger width", "finger garbled"])
def test_garbled_input_fails(tmp_path, change):
    done = run_merge(tmp_path, CHAIN.replace(*change))
    assert done.returncode != 0
    assert done.stderr.startswith("extracted: ")
    assert done.stdout == ""


def test_closed_loop_fails(tmp_path):
    text = f".subckt ring VSS\nX1 a b VSS {UNIT} l=10\nX2 b a VSS {UNIT} l=10\n.ends ring\n"
    done = run_merge(tmp_path, text)
    assert done.returncode != 0
    assert "loop" in done.stderr
    assert done.stdout == ""

"""Tests of issra/sequencer_state.py on a small hand-written netlist and on the
built sequencer netlist."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "issra_sequencer.sv"
sys.path.insert(0, str(ROOT))

from issra import sequencer_state as ss  # noqa: E402

# outputs in state order: ISO PERIPH_OFF ARRAY_OFF READY
TABLE = {
    "READY": (0, 0, 0, 1), "DRAIN": (0, 0, 0, 0), "PERIPH_DOWN": (1, 1, 0, 0),
    "ARRAY_CLAMP": (1, 1, 1, 0), "HEADER_ON": (1, 0, 0, 0), "SETTLE": (1, 0, 0, 0),
}


def parse(lines):
    """{instance path: (v(net5), v(net2))} from nodeset lines."""
    res = {}
    for l in lines:
        m = re.match(r"\.nodeset v\((\S+)\.net5\)=(\S+) v\((\S+)\.net2\)=(\S+)", l)
        if m:
            assert m.group(1) == m.group(3)
            res[m.group(1)] = (m.group(2), m.group(4))
    return res


def test_encodings_match_architecture():
    enc, width = ss.read_encodings(RTL)
    assert width == 5
    assert set(enc) == set(TABLE)
    for name, outs in TABLE.items():
        assert tuple((enc[name] >> b) & 1 for b in (4, 3, 2, 1)) == outs, name


def test_small_case_array_clamp():
    lines = ss.nodesets(CASES / "seq_small.spice", "ARRAY_CLAMP", "xtop.xseq", RTL)
    got = parse(lines)
    hi = ("1.2", "0")
    lo = ("0", "1.2")
    assert got == {
        "xtop.xseq.xa": lo,        # READY = 0 on Q
        "xtop.xseq.xb": lo,        # ISO = 1 on Q_N -> net5 low
        "xtop.xseq.xc": lo,        # SUB = 0
        "xtop.xseq.xd": hi,        # PERIPH_OFF = 1 (dfrbpq, no Q_N)
        "xtop.xseq.xe": hi,        # ARRAY_OFF = 1
    }


def test_small_case_ready_and_param():
    got = parse(ss.nodesets(CASES / "seq_small.spice", "READY", "xseq", RTL, vdd="vdd"))
    assert got["xseq.xa"] == ("{vdd}", "0")
    assert got["xseq.xb"] == ("{vdd}", "0")   # ISO = 0
    assert got["xseq.xd"] == ("0", "{vdd}")


def test_ic_card():
    lines = ss.nodesets(CASES / "seq_small.spice", "ARRAY_CLAMP", "x", RTL, card="both")
    assert sum(l.startswith(".nodeset") for l in lines) == 5
    ic = [l for l in lines if l.startswith(".ic ")]
    assert len(ic) == 5
    assert parse([l.replace(".ic ", ".nodeset ", 1) for l in ic]) == parse(lines)
    with pytest.raises(ss.StateError):
        ss.nodesets(CASES / "seq_small.spice", "ARRAY_CLAMP", "x", RTL, card="bogus")


def test_wrong_state_name():
    with pytest.raises(ss.StateError, match="unknown state"):
        ss.nodesets(CASES / "seq_small.spice", "ARRAY_CLAMPED", "xseq", RTL)
    r = subprocess.run([sys.executable, "-m", "issra.sequencer_state",
                        str(CASES / "seq_small.spice"), "SLEEPING", "xseq"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "unknown state" in r.stderr and r.stdout == ""


def test_missing_bit_and_unknown_flop(tmp_path):
    text = (CASES / "seq_small.spice").read_text()
    p = tmp_path / "missing.spice"
    p.write_text("\n".join(l for l in text.splitlines() if not l.startswith("xc ")))
    with pytest.raises(ss.StateError, match="state bit"):
        ss.nodesets(p, "ARRAY_CLAMP", "xseq", RTL)
    p = tmp_path / "unknown.spice"
    p.write_text(text.replace("xc state_0 nsa", "xc mystery nsa"))
    with pytest.raises(ss.StateError, match="no known state bit"):
        ss.nodesets(p, "ARRAY_CLAMP", "xseq", RTL)
    p = tmp_path / "nosub.spice"
    p.write_text(text.replace("issra_sequencer", "other"))
    with pytest.raises(ss.StateError, match="no .subckt"):
        ss.nodesets(p, "ARRAY_CLAMP", "xseq", RTL)


def test_built_netlist_every_state():
    path = ROOT / "build/sequencer/issra_sequencer.spice"
    if not path.is_file():
        if not shutil.which("yosys"):
            pytest.fail("yosys not installed")
        subprocess.run(["make", "-s", "sequencer"], cwd=ROOT, check=True)
    flops = [l.split()[0] for l in path.read_text().splitlines()
             if l[:1] == "x" and "sg13g2_df" in l]
    for state in TABLE:
        got = parse(ss.nodesets(path, state, "xtop.xseq", RTL))
        assert sorted(got) == sorted(f"xtop.xseq.{f}" for f in flops)
    # the output nets tell the value: check ISO/READY flops by the nets in the netlist
    clamp = ss.nodesets(path, "ARRAY_CLAMP", "x", RTL)
    assert any("(ISO)" in l and "state[4]=1" in l for l in clamp)
    assert any("(READY)" in l and "state[1]=0" in l for l in clamp)

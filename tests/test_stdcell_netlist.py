"""Tests of issra/stdcell_netlist.py: pin order by name, a simulated one-cell
deck, the built sequencer netlist, and loud failures on bad input."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from issra import stdcell_netlist as sn  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT")
KIT = Path(PDK_ROOT or "/nonexistent") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"



def x_lines(text):
    return [l for l in text.splitlines() if l[:1].lower() == "x"]


@pytest.fixture(scope="module")
def kit():
    if not KIT.is_file():
        pytest.fail("PDK_ROOT kit SPICE not found")
    return sn.read_kit_subckts(KIT)


def test_kit_port_order(kit):
    assert kit["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert kit["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert kit["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]


def test_nand2_pins_by_name(kit, tmp_path):
    """JSON lists B before A; the X line must follow the kit order Y A B."""
    out = tmp_path / "one.spice"
    sn.write_netlist(CASES / "one_nand2_swapped.json", out, top="one_nand2", kit_spice=KIT)
    text = out.read_text()
    assert ".subckt one_nand2 P Q Z VDD VSS" in text
    xs = x_lines(text)
    assert len(xs) == 1
    tok = xs[0].split()
    assert tok[1:] == ["Z", "Q", "P", "VDD", "VSS", "sg13g2_nand2_1"]
    assert re.fullmatch(r"x[A-Za-z0-9_]+", tok[0])


def test_port_order_option(kit):
    data = sn.load_json(CASES / "one_nand2_swapped.json")
    text, _ = sn.convert(data, kit, "one_nand2", ["Z", "Q", "P"])
    assert ".subckt one_nand2 Z Q P VDD VSS" in text
    with pytest.raises(sn.NetlistError):
        sn.convert(data, kit, "one_nand2", ["Z", "Q"])


@pytest.mark.parametrize("case, words", [
    ("garbled_truncated.json", "garbled"),
    ("garbled_no_connections.json", "connections"),
    ("unknown_cell.json", "unknown cell"),
    ("bad_pin.json", "pin 'C'"),
    ("missing_input.json", "pin A is not connected"),
    ("undefined_bit.json", "undefined"),
    ("does_not_exist.json", "not found"),
])
def test_bad_input_raises(kit, tmp_path, case, words):
    with pytest.raises(sn.NetlistError, match=words):
        sn.write_netlist(CASES / case, tmp_path / "x.spice", top="one_nand2", kit_spice=KIT)
    assert not (tmp_path / "x.spice").exists()


def test_bad_input_exit_code(tmp_path):
    r = subprocess.run([sys.executable, "-m", "issra.stdcell_netlist",
                        str(CASES / "unknown_cell.json"), "-o", str(tmp_path / "x.spice"),
                        "--top", "one_nand2", "--kit-spice", str(KIT)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1
    assert "ERROR" in r.stderr


def test_wrong_top_raises(kit):
    data = sn.load_json(CASES / "one_nand2_swapped.json")
    with pytest.raises(sn.NetlistError, match="not in netlist"):
        sn.convert(data, kit, "issra_sequencer")


def test_constants_and_names(kit):
    data = sn.load_json(CASES / "one_nand2_swapped.json")
    m = data["modules"]["one_nand2"]
    m["cells"]["$abc$1$auto$blifparse.cc:397:parse_blif$2"]["connections"]["A"] = ["1"]
    m["netnames"]["bus.x"] = {"hide_name": 0, "bits": [4, 4], "offset": 2}
    text, _ = sn.convert(data, kit, "one_nand2")
    tok = x_lines(text)[0].split()
    assert tok[1:4] == ["Z", "VDD", "P"]
    assert "* alias Z bus_x_2 bus_x_3" in text
    for line in x_lines(text) + [l[len("* alias "):] for l in text.splitlines() if l.startswith("* alias")]:
        for t in line.split():
            assert re.fullmatch(r"[A-Za-z0-9_]+", t), t


def _spiceinit():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not installed")
    if not KIT.is_file():
        pytest.fail("kit not found")
    subprocess.run(["make", "-s", "build/ngspice/.spiceinit"], cwd=ROOT, check=True)
    return ROOT / "build" / "ngspice"


def test_nand2b_simulated_truth_table(tmp_path):
    """Asymmetric cell simulated at tt through the kit: a swapped A_N/B fails."""
    init = _spiceinit()
    sub = tmp_path / "one_nand2b.spice"
    sn.write_netlist(CASES / "one_nand2b.json", sub, top="one_nand2b", kit_spice=KIT)
    assert x_lines(sub.read_text())[0].split()[1:4] == ["OUT", "IN_AN", "IN_B"]
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""one-cell deck for stdcell_netlist
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include {sub}
vdd vdd 0 1.2
vb inb 0 0
van inan 0 0
x1 inb inan out vdd 0 one_nand2b
.control
foreach an 0 1.2
 foreach b 0 1.2
  alter van dc=$an
  alter vb dc=$b
  op
  echo "ROW $an $b $&v(out)"
 end
end
.endc
.end
""")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=300)
    rows = re.findall(r"ROW (\S+) (\S+) (\S+)", r.stdout)
    assert len(rows) == 4, r.stdout + r.stderr
    for an, b, y in rows:
        an, b = float(an) > 0.6, float(b) > 0.6
        want = not ((not an) and b)
        assert (float(y) > 0.6) == want, (an, b, y)
        assert abs(float(y) - (1.2 if want else 0.0)) < 0.05


def test_built_sequencer_netlist():
    """The sequencer netlist (make sequencer) has the right ports and well-formed lines."""
    path = ROOT / "build/sequencer/issra_sequencer.spice"
    if not path.is_file():
        if not shutil.which("yosys"):
            pytest.fail("yosys not installed")
        subprocess.run(["make", "-s", "sequencer"], cwd=ROOT, check=True)
    text = path.read_text()
    assert ".subckt issra_sequencer CLKB SLEEP RST_N ISO PERIPH_OFF ARRAY_OFF READY VDD VSS" in text
    kit = sn.read_kit_subckts(KIT)
    names = set()
    for line in x_lines(text):
        tok = line.split()
        assert tok[-1] in kit
        assert len(tok) - 2 == len(kit[tok[-1]])
        assert tok[-3:-1] == ["VDD", "VSS"]
        for t in tok[:-1]:
            assert re.fullmatch(r"[A-Za-z0-9_]+", t), t
        assert tok[0].lower() not in names
        names.add(tok[0].lower())
    cells = [l.split()[-1] for l in x_lines(text)]
    assert cells.count("sg13g2_lgcp_1") == 1
    assert sum(c.startswith("sg13g2_dfrbp") for c in cells) >= 5

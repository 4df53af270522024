# Write word line loads of the extracted array
from pathlib import Path

import pytest

from issra import array_loads

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/issra_array.spice"
DECODER = ROOT / "build/xschem/issra_write_decoder.spice"


def small_array(skip=None):
    """An extracted array of lines only: each near line 10 fF to ground, each far line 15 fF, 4 fF between them."""
    ports = " ".join(f"WWL{row}_{byte}" for byte in (0, 1) for row in range(16))
    lines = [f".subckt issra_array {ports} VSS"]
    for row in range(16):
        lines += [f"Cw{row}a WWL{row}_0 VSS 6e-15", f"Cw{row}b VSS WWL{row}_1 1.1e-14"]
        if row != skip:
            lines.append(f"Cw{row}c WWL{row}_0\n+ WWL{row}_1 4f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_loads_sum_every_capacitor_of_a_line():
    print("a small array with known loads")
    totals, pairs = array_loads.word_line_loads(small_array())
    assert totals[3, 0] == pytest.approx(10.0) and totals[3, 1] == pytest.approx(15.0)
    assert pairs[15] == pytest.approx(4.0)
    text = array_loads.include_text(totals, pairs, "small.spice")
    assert ".param c_wwl0_0=10.0000f c_wwl0_1=15.0000f c_wwl0_pair=4.0000f" in text


def test_missing_line_pair_fails():
    print("an array whose row 7 has no coupling between its lines")
    with pytest.raises(SystemExit, match="pair of row 7"):
        array_loads.word_line_loads(small_array(skip=7))


def test_timer_copy_is_read_from_its_net():
    print("a decoder netlist with one capacitor on the copy line")
    text = "CW13 LOWBR VSS 12.2f m=1\nCW14 RWWL VSS 19.2f m=1\n"
    assert array_loads.timer_copy_ff(text) == pytest.approx(19.2)
    with pytest.raises(SystemExit):
        array_loads.timer_copy_ff(text + "CW15 VSS RWWL 1f m=1\n")


@pytest.mark.skipif(not (EXTRACTED.is_file() and DECODER.is_file()), reason="needs make build")
def test_timer_copy_matches_every_extracted_far_line():
    totals, _ = array_loads.word_line_loads(EXTRACTED.read_text())
    copy = array_loads.timer_copy_ff(DECODER.read_text())
    errors = array_loads.copy_errors_pct(copy, totals)
    print(f"timer copy {copy:.2f} fF: {errors[0]:+.1f}% and {errors[1]:+.1f}% of the lightest and heaviest far line")
    assert max(abs(error) for error in errors) <= array_loads.TIMER_TOLERANCE_PCT

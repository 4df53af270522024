# Bitcell hold SNM at the clamp's retention voltage
import argparse
from pathlib import Path

from issra import hold_snm, spice
from issra.snm import lobes

SNM_MIN_MV = 50.0


def main():
    parser = argparse.ArgumentParser(description="hold SNM of one cell at the retention voltage of the sleeping array")
    parser.add_argument("folder", type=Path, help="run folder holding corner.inc")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the corner in volts")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    root = Path.cwd()

    # point the decks at the corner and the two cells
    header = folder / "corner.inc"
    if not header.exists():
        raise SystemExit(f"{header} is missing: run this through make")
    cells = folder / "cells.inc"
    cells.write_text("".join(f'.include "{root}/build/xschem/{cell}.spice"\n' for cell in ("issra_bitcell", "issra_sleep")))

    # find the retention voltage with every cell imposed
    rail = hold_snm.retention_voltage(header, cells, root, arguments.vdd, folder)

    # sweep each inverter of one cell at that rail
    spice.run(hold_snm.butterfly_deck(header, cells, rail), "butterfly", folder)
    forward = hold_snm.read_curve(folder / "forward.txt")
    backward = hold_snm.read_curve(folder / "backward.txt")
    lower, upper = lobes(forward, backward)
    snm_mv = min(lower, upper) * 1e3

    print(f"figure vret_mv = {rail * 1e3:.2f}")
    print(f"figure lobe_low_mv = {lower * 1e3:.2f}")
    print(f"figure lobe_high_mv = {upper * 1e3:.2f}")
    print(f"figure snm_mv = {snm_mv:.2f}")
    verdict = "PASS" if snm_mv >= SNM_MIN_MV else "FAIL"
    print(f"bitcell: {verdict}")
    raise SystemExit(0 if verdict == "PASS" else 1)


if __name__ == "__main__":
    main()

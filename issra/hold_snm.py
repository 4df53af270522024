# Hold SNM at the retention voltage
import os
from pathlib import Path

import numpy as np

from issra import spice
from issra.snm import lobes

DECKS = Path(__file__).resolve().parent.parent / "benches/hold_snm"
DATA_SEED = 1
POINTS = 241


def link(folder, name, target):
    """Point an include of the run folder at a file, unless it is that file already."""
    include = Path(folder) / name
    if Path(target).resolve() != include.resolve():
        include.write_text(f'.include "{target}"\n')


def storage_names():
    return [f"v({node})" for row in spice.ROWS for column in spice.COLUMNS
            for node in spice.storage_nodes("xa", row, column)]


def imposed_include(estimate, bits):
    """Nodesets of the sleeping array deck: VDDA at the estimate and every cell at its bit."""
    return "\n".join([f".nodeset v(vdda)={estimate:.4f}"] + spice.imposed("xa", bits, estimate)) + "\n"


def retention_voltage(header, cells, root, supply, folder):
    """VDDA of the sleeping array, found with every cell imposed and checked to have held."""
    link(folder, "corner.inc", header)
    link(folder, "cells.inc", cells)
    link(folder, "array.inc", Path(root) / "spice/issra_array.sp")
    bits = spice.array_data(DATA_SEED)
    names = ["v(vdda)"] + storage_names()

    # try estimates until every cell holds its imposed bit
    for drop in (0.2, 0.3, 0.12, 0.45):
        (Path(folder) / "imposed.inc").write_text(imposed_include(supply - drop, bits))
        values = spice.printed(spice.run_file(DECKS / "sleeping_array.sp", "sleeping_array", folder), names)
        rail = values["v(vdda)"]
        held = spice.held_bits(values, "xa", bits, rail)
        print(f"estimate {supply - drop:.3f} V: VDDA {rail:.4f} V, {held} of 256 cells at their data", flush=True)
        if held == 256:
            return rail
    raise SystemExit("no operating point held every cell at its imposed data")


def butterfly_deck(header, cells, rail):
    """The butterfly deck, with its corner, cells and rail written beside the cells' include."""
    folder = Path(cells).parent
    link(folder, "corner.inc", header)
    link(folder, "cells.inc", cells)

    # the sweep steps are rounded as the curves were first recorded
    (folder / "rail.inc").write_text(f".param rail={rail:.5f} step={rail / (POINTS - 1):.6f}\n")
    return (DECKS / "butterfly.sp").read_text()


def read_curve(path):
    if not path.exists():
        raise SystemExit(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or abs(len(data) - POINTS) > 1:
        raise SystemExit(f"{path.name} holds {len(data)} points, not {POINTS}")
    return data[:, :2]


def main():
    header, cells = spice.header_and_cells()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()

    # find the clamp's retention voltage
    rail = retention_voltage(header, cells, root, supply, folder)

    # sweep each inverter of one cell at that rail
    spice.run(butterfly_deck(header, cells, rail), "butterfly", folder)
    forward, backward = read_curve(folder / "forward.txt"), read_curve(folder / "backward.txt")
    lower, upper = lobes(forward, backward)

    print(f"vret_mv = {rail * 1e3:.2f}")
    print(f"lobe_low_mv = {lower * 1e3:.2f}")
    print(f"lobe_high_mv = {upper * 1e3:.2f}")
    print(f"snm_mv = {min(lower, upper) * 1e3:.2f}")


if __name__ == "__main__":
    main()

# Hold SNM at the retention voltage
import os
from pathlib import Path

import numpy as np

from issra import spice
from issra.snm import lobes

DATA_SEED = 1
POINTS = 241


def sleeping_array_deck(header, cells, root, supply, estimate, bits):
    word_lines = " ".join(f"wl{row}" for row in spice.ROWS)
    lines = [
        "sleeping array",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{root}/spice/issra_array.sp"',
        ".option itl1=1000 gminsteps=0",
        f"vdd vdd 0 {supply}",
        "voff off 0 {vdd}",
        "xsleep off off vdd vddp vdda 0 issra_sleep",
        "xa " + " ".join(f"wbl{c}" for c in spice.COLUMNS) + " " + " ".join(f"wblb{c}" for c in spice.COLUMNS)
        + " " + " ".join(f"rbl{c}" for c in spice.COLUMNS) + f" {word_lines} {word_lines} {word_lines} "
        + " ".join(f"rwlb{row}" for row in spice.ROWS) + " vdda 0 issra_array",
    ]

    # hold word lines low and read gates high, as the always-on drivers do
    lines += [f"vwl{row} wl{row} 0 0" for row in spice.ROWS]
    lines += [f"vrwlb{row} rwlb{row} 0 {{vdd}}" for row in spice.ROWS]

    # start every cell at its bit and the rail at the estimate
    lines += [f".nodeset v(vdda)={estimate:.4f}"] + spice.imposed("xa", bits, estimate)
    nodes = [f"v({node})" for row in spice.ROWS for column in spice.COLUMNS
             for node in spice.storage_nodes("xa", row, column)]
    lines += [".control", "op", "print v(vdda)"]
    lines += [f"print {node}" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), ["v(vdda)"] + nodes


def retention_voltage(header, cells, root, supply, folder):
    """VDDA of the sleeping array, found with every cell imposed and checked to have held."""
    bits = spice.array_data(DATA_SEED)
    for drop in (0.2, 0.3, 0.12, 0.45):
        text, names = sleeping_array_deck(header, cells, root, supply, supply - drop, bits)
        values = spice.printed(spice.run(text, "sleeping_array", folder), names)
        rail = values["v(vdda)"]
        held = spice.held_bits(values, "xa", bits, rail)
        print(f"estimate {supply - drop:.3f} V: VDDA {rail:.4f} V, {held} of 256 cells at their data", flush=True)
        if held == 256:
            return rail
    raise SystemExit("no operating point held every cell at its imposed data")


def butterfly_deck(header, cells, rail):
    step = rail / (POINTS - 1)
    return "\n".join([
        "one cell butterfly",
        f'.include "{header}"',
        f'.include "{cells}"',
        f"vdda vdda 0 {rail:.5f}",
        "vrwlb rwlb 0 {vdd}",
        "x1 0 0 0 0 rwlb rbl vdda 0 issra_bitcell",
        "vq forceq 0 0",
        "rq forceq x1.q 1m",
        "vqb forceqb 0 0",
        "rqb forceqb x1.qb 1e15",
        ".control",
        f"dc vq 0 {rail:.5f} {step:.6f}",
        "wrdata forward.txt v(x1.qb)",
        "alter rq resistance=1e15",
        "alter rqb resistance=1m",
        f"dc vqb 0 {rail:.5f} {step:.6f}",
        "wrdata backward.txt v(x1.q)",
        ".endc",
        ".end",
        "",
    ])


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

# Sleep bench figures
from pathlib import Path

import numpy as np

from issra import stimulus
from issra.readback import load_waves, run_post

SETTLED_SHARE = 0.1


def cell_levels(columns, prefix, array):
    """(Q - QB, wanted sign) of every cell, from the columns of its two storage nodes."""
    pairs = []
    for row in range(stimulus.WORDS):
        for column in range(stimulus.BITS):
            q, qb = (f"v({stimulus.cell_node(prefix, row, column, node)})" for node in ("q", "qb"))
            split = columns[q] - columns[qb]
            pairs.append((split, 1 if stimulus.bit(array[row], column) else -1))
    return pairs


def held(pairs, rail):
    """Cells whose storage nodes sit on the wanted side by more than half the rail."""
    return sum(bool(np.all(split * sign > 0.5 * rail)) for split, sign in pairs)


def figures(folder, expected, prefix):
    folder = Path(folder)
    array = expected["programs"]["0"]["array"]

    # sleeping operating point, and every cell still at its data once released
    point = load_waves(folder / "sleep_point.txt")
    vdda_op, vddp_op = float(point[f"v({prefix}.vdda)"][0]), float(point[f"v({prefix}.vddp)"][0])
    converged = held(cell_levels({k: v[-1] for k, v in point.items()}, prefix, array), vdda_op)
    if converged != len(array) * stimulus.BITS:
        raise ValueError(f"the sleeping operating point holds only {converged} cells at their imposed data")

    # end of the clamp start-up transient
    rails = load_waves(folder / "sleep_rails.txt")
    time = rails["time"]
    settled = time >= time[-1] * (1 - SETTLED_SHARE)
    if settled.sum() < 2:
        raise ValueError("too few points at the end of the transient")
    vdda_end, vddp_end = float(rails[f"v({prefix}.vdda)"][-1]), float(rails[f"v({prefix}.vddp)"][-1])
    supply = -rails["i(vdd)"]
    pins = sum(values for name, values in rails.items() if name.startswith("i(vsense_"))
    cells = load_waves(folder / "sleep_cells.txt")
    bits = held(cell_levels({k: v[-1] for k, v in cells.items()}, prefix, array), vdda_end)

    return {
        "vdda_op_mv": vdda_op * 1e3,
        "vddp_op_mv": vddp_op * 1e3,
        "vdda_end_mv": vdda_end * 1e3,
        "vddp_end_mv": vddp_end * 1e3,
        "rail_error_mv": max(abs(vdda_end - vdda_op), abs(vddp_end - vddp_op)) * 1e3,
        "pin_current_na": float(np.mean(pins[settled])) * 1e9,
        "iret_ua": float(np.mean((supply + pins)[settled])) * 1e6,
        "bits_held": bits,
    }


def main():
    run_post("figures of the sleep bench", "sleep",
             lambda arguments, folder, expected, supply: figures(folder, expected, arguments.prefix))


if __name__ == "__main__":
    main()

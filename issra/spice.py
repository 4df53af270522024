# ngspice runs for command benches
import os
import random
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROWS = range(16)
COLUMNS = range(16)


def header_and_cells():
    """The corner's model cards and the cells under test, as signoff hands them to a command."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this through the sign-off command") from None


def run(deck_text, name, folder):
    """Run one deck in batch mode and return its output; any ngspice error is fatal."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    print(f"running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed in {deck.name}: {bad[0] if bad else f'exit code {done.returncode}'}")
    return output


def run_file(deck, name, folder):
    """Run a copy of a deck of the project in the run folder, where its generated includes are."""
    return run(Path(deck).read_text(), name, folder)


def printed(output, names):
    """Values of 'name = number' lines, by lower-case name; a missing one is fatal."""
    found = {}
    for line in output.splitlines():
        match = re.match(rf"\s*([\w.()\[\]-]+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    absent = [name for name in names if name.lower() not in found]
    if absent:
        raise SystemExit(f"ngspice printed no value for {', '.join(absent[:4])}")
    return {name: found[name.lower()] for name in names}


def array_data(seed):
    """A fixed random word for every row: bits[row][column]."""
    generator = random.Random(seed)
    return [[generator.randint(0, 1) for _ in COLUMNS] for _ in ROWS]


def storage_nodes(prefix, row, column):
    cell = f"{prefix}.xr{row}.xc{column}"
    return f"{cell}.q", f"{cell}.qb"


def imposed(prefix, bits, high):
    """Nodesets that put every cell at its bit, with the high side at the given voltage."""
    lines = []
    for row in ROWS:
        for column in COLUMNS:
            q, qb = storage_nodes(prefix, row, column)
            bit = bits[row][column]
            read = f"{prefix}.xr{row}.xc{column}.rd"
            lines.append(f".nodeset v({q})={high * bit:.4f} v({qb})={high * (1 - bit):.4f} v({read})={high * bit:.4f}")
    return lines


def held_bits(values, prefix, bits, rail):
    """Cells whose storage nodes sit on the imposed side by more than half the rail."""
    held = 0
    for row in ROWS:
        for column in COLUMNS:
            q, qb = storage_nodes(prefix, row, column)
            split = values[f"v({q})"] - values[f"v({qb})"]
            wanted = 1 if bits[row][column] else -1
            held += split * wanted > 0.5 * rail
    return held

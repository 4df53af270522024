# Port setup and hold search
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"typ": ("tt", 1.20, 27), "slow": ("ss", 1.08, 0), "fast": ("ff", 1.32, 85),
           "sf": ("sf", 1.08, 0), "fs": ("fs", 1.08, 85)}

# clock edge, high phase at 20 MHz, input edges as in every bench; the run goes on 4 ns past the
# falling edge, where the latches reopen
EDGE_NS = 6.0
HIGH_NS = 25.0
RISE_NS = 0.1
STOP_NS = EDGE_NS + HIGH_NS + 4.0

# search window around the edge and its resolution
WINDOW_NS = 4.0
STEPS = 6

# lumped read word lines where a row has one cell: 15 cells' gates (one 0.30 um pass gate, about
# 0.6 fF) and 77 um of wire at 0.2 fF/um
ROW_LOAD_FF = 25.0
# write word lines as the drawn array extracts them, summed by make build: the coupling between the
# two lines of a row, where the far line passes over the near one, is placed between them and the
# rest of each line goes to ground, the far line's coupling to RWL too, because RWL is idle
WORD_LINE_LOADS = ROOT / "build/extracted/wwl_loads.inc"
# 61 um of bitline wire at 0.2 fF/um
COLUMN_WIRE_FF = 12.0
# pin wires as the core carries them, at 0.2 fF/um: the CLKA spine along the 16 write drivers and
# up the write decoder (140 um), the CLKB spine up the read decoder (70 um), each address and
# enable pin to its latch (15 um) and each data pin to its driver (5 um)
CLOCK_WIRE_FF = {"clka": 28.0, "clkb": 14.0}
PIN_WIRE_FF = 3.0
DATA_WIRE_FF = 1.0
# drains of the 14 access devices that a column of the write deck leaves out, about 0.2 fF each
MISSING_DRAINS_FF = 2.8

# the write deck draws the two rows that its cases write in full, and one cell of every other row
COLUMNS = 16
FULL_ROWS = (0, 15)

# byte b is columns 8b to 8b + 7, on word line WWLr_b, and WEAb enables it
BYTE_COLUMNS = 8
ENABLES = ("wea0", "wea1")

# column data of the one column of cells: rows 0 and 15 differ
COLUMN_BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One search: a signal moves from `before` to `after` at a time relative to the clock edge,
    both taken at the inputs of the kit buffers that drive their pins, not at the pins.

    `kind` is "setup" (the `after` value must be taken) or "hold" (the `before` value must be taken).
    """
    port: str
    signal: str
    kind: str
    before: int
    after: int

    @property
    def name(self):
        return f"{self.port}_{self.signal}_{self.kind}_{self.before}to{self.after}"


def cases():
    found = []
    for kind in ("setup", "hold"):
        for before, after in ((0, 15), (15, 0)):
            found.append(Case("read", "ab", kind, before, after))
            found.append(Case("write", "aa", kind, before, after))
        for before, after in ((0, 1), (1, 0)):
            found.append(Case("read", "reb", kind, before, after))
            for enable in ENABLES:
                found.append(Case("write", enable, kind, before, after))
            found.append(Case("write", "da", kind, before, after))
    return found


def pwl(before, after, change_ns, vdd):
    """A 100 ps input edge at change_ns, or a constant when the level does not move."""
    if before == after:
        return f"pwl(0 {before * vdd})"
    start = max(change_ns, 0.01)
    return f"pwl(0 {before * vdd} {start:.4f}n {before * vdd} {start + RISE_NS:.4f}n {after * vdd})"


def clock(vdd):
    return (f"pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + RISE_NS}n {vdd} {EDGE_NS + HIGH_NS}n {vdd} "
            f"{EDGE_NS + HIGH_NS + RISE_NS}n 0)")


def header(corner, title):
    process, vdd, temp = CORNERS[corner]
    return [
        title,
        f".lib cornerMOSlv.lib mos_{process}",
        ".include sg13g2_stdcell.spice",
        f'.include "{ROOT}/build/xschem/issra_bitcell.spice"',
        f".param vdd={vdd}",
        f".temp {temp}",
        ".options method=gear reltol=1e-4",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
    ], vdd


def port_header(corner, port, clock_pin, cells):
    """Models, the port's cells, its clock through a kit buffer, and the awake controls."""
    lines, vdd = header(corner, f"{port} port setup and hold")
    lines += [f'.include "{ROOT}/build/xschem/{cell}.spice"' for cell in cells]
    lines += [f"v{clock_pin} {clock_pin}_in 0 {clock(vdd)}", f"xb{clock_pin} {clock_pin} {clock_pin}_in vbench 0 sg13g2_buf_1",
              f"c{clock_pin} {clock_pin} 0 {CLOCK_WIRE_FF[clock_pin]}f", "viso iso 0 0", "vready ready 0 {vdd}"]
    return lines, vdd


def address_bits(word):
    return [(word >> bit) & 1 for bit in range(4)]


def stimulus(case, change_ns, vdd, address_pins, enable_pins):
    """Sources and kit buffers of one port's address and enables for one case. An enable that the
    case does not move stays high."""
    word = None if case.signal in ("ab", "aa") else 15
    lines = []
    for bit, pin in enumerate(address_pins):
        if word is None:
            start, end = address_bits(case.before)[bit], address_bits(case.after)[bit]
        else:
            start = end = address_bits(word)[bit]
        lines.append(f"v{pin} {pin}_in 0 {pwl(start, end, change_ns, vdd)}")
    for pin in enable_pins:
        enable = (case.before, case.after) if case.signal == pin else (1, 1)
        lines.append(f"v{pin} {pin}_in 0 {pwl(*enable, change_ns, vdd)}")
    pins = list(address_pins) + list(enable_pins)
    lines += [f"xb{pin} {pin} {pin}_in vbench 0 sg13g2_buf_1" for pin in pins]
    lines += [f"c{pin} {pin} 0 {PIN_WIRE_FF}f" for pin in pins]
    return lines


def read_deck(case, change_ns, corner):
    lines, vdd = port_header(corner, "read", "clkb", ["issra_read_decoder", "issra_read_buffer"])
    lines += stimulus(case, change_ns, vdd, [f"ab{bit}" for bit in range(4)], ["reb"])
    rwl = " ".join(f"rwl{row}" for row in range(16))
    rwlb = " ".join(f"rwlb{row}" for row in range(16))
    lines.append(f"xdec clkb reb ab0 ab1 ab2 ab3 iso ready {rwl} {rwlb} vdd vdd 0 issra_read_decoder")

    # place one column of cells, the rest of each row lumped
    for row in range(16):
        lines.append(f"xc{row} 0 0 0 rwl{row} rwlb{row} rbl vdd 0 issra_bitcell")
        lines.append(f"crwl{row} rwl{row} 0 {ROW_LOAD_FF}f")
        lines.append(f"crwlb{row} rwlb{row} 0 {ROW_LOAD_FF}f")
    lines += [f"crbl rbl 0 {COLUMN_WIRE_FF}f", "xbuf rbl iso qb vdd vdd 0 issra_read_buffer",
              "xload qbl qb vbench 0 sg13g2_inv_1", "cqb qb 0 10f"]

    # start the cells at their data and the bitline at the bit that the case must not show
    for row, bit in enumerate(COLUMN_BITS):
        lines.append(f".ic v(xc{row}.q)={bit * vdd} v(xc{row}.qb)={(1 - bit) * vdd}")
    lines.append(f".ic v(rbl)={initial_bitline(case) * vdd}")
    lines += [f".tran 0.02n {STOP_NS}n", ".control", "run",
              f"meas tran qb_fall find v(qb) at={EDGE_NS + HIGH_NS}n",
              f"meas tran qb_end find v(qb) at={STOP_NS - 0.1}n", ".endc", ".end", ""]
    return "\n".join(lines)


def column_data(case, column):
    """Even columns take the case's data bit and odd columns its complement, so that
    neighbouring bitlines move apart."""
    bit = case.after if case.kind == "setup" else case.before
    if case.signal != "da":
        bit = 1
    return bit if column % 2 == 0 else 1 - bit


def write_cells():
    """(row, column) of every drawn cell of the write deck."""
    return [(row, column) for row in range(16) for column in range(COLUMNS)
            if row in FULL_ROWS or column == 0]


def word_line(row, column):
    return f"wwl{row}_{column // BYTE_COLUMNS}"


def write_deck(case, change_ns, corner):
    lines, vdd = port_header(corner, "write", "clka", ["issra_write_decoder", "issra_write_driver"])
    lines.append(f'.include "{WORD_LINE_LOADS}"')
    near = " ".join(f"wwl{row}_0" for row in range(16))
    far = " ".join(f"wwl{row}_1" for row in range(16))
    lines.append(f"xdec clka wea0 wea1 aa0 aa1 aa2 aa3 iso ready {near} {far} wt vdd vdd 0 issra_write_decoder")

    # address and enable sources, then one data source a column
    lines += stimulus(case, change_ns, vdd, [f"aa{bit}" for bit in range(4)], ENABLES)
    for column in range(COLUMNS):
        even = case.signal == "da" and column % 2 == 0
        odd = case.signal == "da" and column % 2 == 1
        if even:
            levels_ = (case.before, case.after)
        elif odd:
            levels_ = (1 - case.before, 1 - case.after)
        else:
            levels_ = (column_data(case, column),) * 2
        lines.append(f"vda{column} da{column}_in 0 {pwl(*levels_, change_ns, vdd)}")
        lines.append(f"xbda{column} da{column} da{column}_in vbench 0 sg13g2_buf_1")
        lines.append(f"cda{column} da{column} 0 {DATA_WIRE_FF}f")
        lines.append(f"xdrv{column} clka wt da{column} wbl{column} wblb{column} vdd 0 issra_write_driver")
        lines.append(f"cwbl{column} wbl{column} 0 {COLUMN_WIRE_FF + (MISSING_DRAINS_FF if column else 0)}f")
        lines.append(f"cwblb{column} wblb{column} 0 {COLUMN_WIRE_FF + (MISSING_DRAINS_FF if column else 0)}f")

    # draw the written rows whole, and one cell of every other row
    for row, column in write_cells():
        lines.append(f"xc{row}_{column} wbl{column} wblb{column} {word_line(row, column)} 0 vdd 0 vdd 0 issra_bitcell")

    # load both word lines of every row with their wires, and with real access gates for the cells
    # left out, as the timer's copy of the far line in the decoder is loaded
    drawn = set(write_cells())
    for row in range(16):
        for byte in range(2):
            line = f"wwl{row}_{byte}"
            missing = sum((row, column) not in drawn for column in range(byte * BYTE_COLUMNS, (byte + 1) * BYTE_COLUMNS))
            lines.append(f"cw{row}_{byte} {line} 0 {{c_{line}-c_wwl{row}_pair}}")
            if missing:
                lines.append(f"xg{row}_{byte} 0 {line} 0 0 sg13_lv_nmos w=0.20u l=0.13u m={2 * missing}")
        lines.append(f"cwc{row} wwl{row}_0 wwl{row}_1 {{c_wwl{row}_pair}}")

    # start every cell at the opposite of the data to be written
    for row, column in write_cells():
        start = write_start(case, column)
        lines.append(f".ic v(xc{row}_{column}.q)={start * vdd} v(xc{row}_{column}.qb)={(1 - start) * vdd}")
    lines += [f".tran 0.02n {STOP_NS}n 0 0.5n", ".control", "run",
              f"meas tran reopen when v(wt)={vdd / 2} fall=1 td={EDGE_NS + HIGH_NS}n"]
    lines += [f"meas tran q{row}_{column}_end find v(xc{row}_{column}.q) at={STOP_NS - 0.1}n"
              for row, column in write_cells()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_start(case, column=0):
    """Every cell starts at the opposite of the bit that the case must leave in its word."""
    return 1 - column_data(case, column)


def expected_read(case):
    """The bit QB must show at the falling clock edge and still show 4 ns later."""
    taken = case.after if case.kind == "setup" else case.before
    if case.signal == "ab":
        return COLUMN_BITS[taken]
    return COLUMN_BITS[15] if taken else COLUMN_BITS[0]


def initial_bitline(case):
    """The read bitline starts at the bit of the word that the case must not read."""
    if case.signal == "ab":
        return 1 - expected_read(case)
    return COLUMN_BITS[0]


def written_bytes(case):
    """(row, byte) of every byte that the cycle writes. The enable that a case does not move stays
    high, so its byte is written beside the masked one."""
    taken = case.after if case.kind == "setup" else case.before
    if case.signal == "aa":
        return {(taken, 0), (taken, 1)}
    if case.signal in ENABLES:
        own = ENABLES.index(case.signal)
        return {(15, byte) for byte in range(2) if taken or byte != own}
    return {(15, 0), (15, 1)}


def expected_write(case):
    """The stored bit of every drawn cell after the cycle, by (row, column)."""
    written = written_bytes(case)
    return {(row, column): column_data(case, column) if (row, column // BYTE_COLUMNS) in written
            else write_start(case, column) for row, column in write_cells()}


def measured(output, names):
    values = {}
    for line in output.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0].lower() in names:
            try:
                values[parts[0].lower()] = float(parts[1])
            except ValueError:
                pass
    missing = [name for name in names if name not in values]
    if missing:
        raise TimingError(f"ngspice printed no {', '.join(missing[:3])}")
    return values


def levels(values, vdd):
    """Logic levels of node voltages, which must sit within 20% of a rail."""
    bits = []
    for value in values:
        if value > 0.8 * vdd:
            bits.append(1)
        elif value < 0.2 * vdd:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def simulate(case, change_ns, corner, folder):
    """True when the cycle took the value that the case requires."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{case.name}_{change_ns:+.4f}.sp"
    builder = read_deck if case.port == "read" else write_deck
    deck.write_text(builder(case, change_ns, corner))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/ngspice")))
    output = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(output)
    if done.returncode != 0 or "Timestep too small" in output:
        raise TimingError(f"ngspice failed on {deck.name}")
    vdd = CORNERS[corner][1]
    if case.port == "read":
        values = measured(output, ["qb_fall", "qb_end"])
        got = levels([values["qb_fall"], values["qb_end"]], vdd)
        return got == [expected_read(case)] * 2
    wanted = expected_write(case)
    names = [f"q{row}_{column}_end" for row, column in wanted]
    values = measured(output, names + ["reopen"])

    # judge the word only once the data latches have reopened on the next word
    if values["reopen"] > (STOP_NS - 1.0) * 1e-9:
        raise TimingError(f"the data latches reopened only at {values['reopen'] * 1e9:.2f} ns in {deck.name}")
    return levels([values[name] for name in names], vdd) == list(wanted.values())


def boundary(passes, low, high, steps):
    """Smallest x in [low, high] at which passes(x) holds, by bisection; passes must rise with x."""
    if not passes(high):
        raise TimingError(f"fails even at {high} ns")
    if passes(low):
        return low
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def search(case, corner, folder):
    """Setup: how long before the edge the change must come. Hold: how long after it."""
    if case.kind == "setup":
        def passes(setup_ns):
            return simulate(case, EDGE_NS - setup_ns, corner, folder)
    else:
        def passes(hold_ns):
            return simulate(case, EDGE_NS + hold_ns, corner, folder)
    return boundary(passes, -WINDOW_NS, WINDOW_NS, STEPS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    for cell in ("issra_bitcell", "issra_read_decoder", "issra_read_buffer", "issra_write_decoder",
                 "issra_write_driver"):
        if not (ROOT / f"build/xschem/{cell}.spice").is_file():
            raise SystemExit(f"build/xschem/{cell}.spice is missing: run make netlists")
    if not WORD_LINE_LOADS.is_file():
        raise SystemExit(f"{WORD_LINE_LOADS.relative_to(ROOT)} is missing: run make build")
    if not (ROOT / "build/ngspice/.spiceinit").is_file():
        raise SystemExit("build/ngspice/.spiceinit is missing: run make build/ngspice/.spiceinit")

    # search every case, a few at a time
    folder = arguments.out / arguments.corner
    print(f"searching {len(cases())} cases at {arguments.corner}", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {case: pool.submit(search, case, arguments.corner, folder / case.name) for case in cases()}
        results = {}
        for case, future in futures.items():
            results[case.name] = future.result()
            print(f"{case.name}_ns = {results[case.name]:.3f}", flush=True)

    # worst case of each signal
    worst = {}
    for case in cases():
        key = f"{case.signal}_{case.kind}_ns"
        worst[key] = max(worst.get(key, -np.inf), results[case.name])
    for key, value in worst.items():
        print(f"{key} = {value:.3f}", flush=True)
    (folder / "port_timing.json").write_text(json.dumps({"corner": arguments.corner, "cases": results,
                                                          "worst": worst}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Read path model bench
import os
import re
import resource
import tomllib
from dataclasses import dataclass
from itertools import zip_longest
from pathlib import Path

from issra import model, spice, stimulus

DECKS = Path("benches/model")
READ_PATH_DECK = Path("benches/blocks/read_path.sp")
READ_PINS = Path("benches/blocks/read_pins.inc")
BENCH_PERIOD_NS = stimulus.PERIOD * 1e9
MINIMUM_WIDTH_UM = 0.15

# the critical column, the column beside it on Metal2, and the row of each timed read
COLUMN = 15
PAIR_COLUMN = 14
TIMED_ROWS = {"rise": 15, "fall": 14}

# cells of column 15 that the path and write decks hold as real cells, with their start bits
ROW_BITS = {15: 1, 14: 0}
WRITE_START = {15: 1, 14: 0}

# Reads 1 to 14 of the read path deck move rising, falling and still bitlines in different
# mixes, pairs apart and together, and are fitted for the read energy. Read 0 starts from
# the .ic, and the cycles after read 14 force ISO and drop REB.
FIT_READS = range(1, 15)
WORD_READS = range(0, 15)

# every deck books a cycle's supply charge over 20 ns from 7 ns before its clock edge
WINDOW_NS = 20.0

# devices of the read path whose thresholds are shifted, by part
CLOCK_DEVICES = ["XMCK1P", "XMCK1N", "XMCK2P", "XMCK2N"]
BUFFER_DEVICES = ["XMSP", "XMSN", "XMKP1", "XMKP2", "XMKN1", "XMKN2", "XMQIP", "XMQSP", "XMQSN"]
PARTS = ("clock", "decoder", "bitline", "buffer")
EDGES = ("rise", "fall")


def decoder_devices(row):
    """The predecoder NAND3 and inverter of the row's group, its NAND2 and RWL driver, and its RWLB NAND2.

    The RWLB NAND2 sits beside the row's NAND2 on the predecode lines, so a shift on it moves
    RBL without moving RWL. Every shift is timed on the whole access, so its part is only a label.
    """
    group = row % 4
    return [f"XMPCN_{group}", f"XMPAN_{group}", f"XMPBN_{group}", f"XMPIP_{group}",
            f"XMRAN_{row}", f"XMRBN_{row}", f"XMWAP_{row}", f"XMWIP_{row}", f"XMBAN_{row}", f"XMBBN_{row}"]


# netlist

def stdcells():
    """The kit's standard cells, for the bench buffers, the clock gate and the output load."""
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SystemExit(f"{path} does not exist")
    return path


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width_um: float
    length_um: float


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """The lines of one subcircuit, .subckt to .ends."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line + " ")]
    if not starts:
        raise SystemExit(f"the netlist holds no subcircuit {name}")
    body = []
    for line in lines[starts[0]:]:
        body.append(line)
        if line.lower().startswith(".ends"):
            return body
    raise SystemExit(f"subcircuit {name} has no .ends")


def size_um(text):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)(u|n)?", text, re.I)
    if not match:
        raise SystemExit(f"cannot read the size {text}")
    return float(match[1]) * {"u": 1.0, "n": 1e-3, None: 1e6}[match[2] and match[2].lower()]


def transistors(body):
    found = {}
    for line in body:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise SystemExit(f"{words[0]} gives no w and l")
            found[words[0].upper()] = Transistor(words[0], words[1], words[2], words[3], words[5].lower()[-4:],
                                                 size_um(values["w"]), size_um(values["l"]))
    return found


def renamed_copy(body, name):
    """A copy of a subcircuit under another name, with brackets in device names replaced.

    ngspice's alter cannot name a device whose name holds brackets (XMPCN[3]), so the
    bench shifts thresholds in this copy and nowhere else.
    """
    header = re.sub(r"(?i)^\.subckt\s+\S+", f".subckt {name}", body[0])
    devices = [re.sub(r"^(\S+)", lambda match: match[1].replace("[", "_").replace("]", ""), line) for line in body[1:]]
    return [header] + devices


def sleep_share(body, columns=16):
    """A copy of the sleep block whose array header and clamp are cut to one column's share.

    On a read of 0xFFFF every column draws its bitline's charge through the array header at
    once, so the one column of the path deck gets 1/16 of the header's width, in one finger,
    to see the same droop on VDDA. The periphery header stays whole, since the decoder that it
    feeds is.
    """
    copy = renamed_copy(body, "model_sleep")
    ports = copy[0].split()[2:]
    if len(ports) != 6:
        raise SystemExit(f"the sleep block has ports {ports}, not PERIPH_OFF ARRAY_OFF VDD VDDP VDDA VSS")
    vdd, vdda = ports[2].lower(), ports[4].lower()
    scaled = 0
    for index, line in enumerate(copy):
        words = line.split()
        if len(words) > 5 and words[5].lower() == "sg13_lv_pmos" and {words[1].lower(), words[3].lower()} == {vdd, vdda}:
            width = size_um(dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)["w"]) / columns
            if width < MINIMUM_WIDTH_UM:
                raise SystemExit(f"a share of {words[0]} would be {width:.3f} um wide, below the kit's minimum")
            words = [word for word in words if not re.match(r"(?i)(w|ng)=", word)] + [f"w={width:.4f}u", "ng=1"]
            copy[index] = " ".join(words)
            scaled += 1
    if scaled != 2:
        raise SystemExit(f"found {scaled} devices between VDD and VDDA in the sleep block, not its header and clamp")
    return copy


def cell_roles(devices):
    """Read-port devices of the extracted bitcell, found by their nets."""
    roles = {}
    for device in devices.values():
        channel = {device.drain.lower(), device.source.lower()}
        gate = device.gate.lower()
        if gate == "rwl":
            roles["pass_n"] = device
        elif gate == "rwlb":
            roles["pass_p"] = device
        elif gate == "qb" and "rd" in channel:
            roles["read_p" if device.kind == "pmos" else "read_n"] = device
    if len(roles) != 4:
        raise SystemExit(f"the bitcell's read port has {sorted(roles)}, not its four devices")
    return roles



def pair_capacitance_ff(text, column=COLUMN, pair=PAIR_COLUMN):
    """Capacitance between the RBLs of a column and the column beside it in the extracted array (fF)."""
    nets = {f"rbl{column}", f"rbl{pair}"}
    total, found = 0.0, 0
    for line in subcircuit(text, "issra_array")[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1].lower(), words[2].lower()} == nets:
            total += size_ff(words[3])
            found += 1
    if not found:
        raise SystemExit(f"the extracted array holds no capacitor between RBL{column} and RBL{pair}")
    return total


def size_ff(text):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)(f|p|a)?", text, re.I)
    if not match:
        raise SystemExit(f"cannot read the capacitance {text}")
    return float(match[1]) * {"f": 1.0, "p": 1e3, "a": 1e-3, None: 1e15}[match[2] and match[2].lower()]


# run folder

def write_setup(folder, header, cells, copies=()):
    """The includes that every deck of the bench reads from its run folder."""
    (folder / "corner.inc").write_text(f'.include "{header}"\n')
    (folder / "cells.inc").write_text(f'.include "{cells}"\n.include "{stdcells()}"\n')
    (folder / "pins.inc").write_text(f'.include "{READ_PINS.resolve()}"\n')
    (folder / "copies.inc").write_text("\n".join(copies) + "\n")


def run_deck(deck, name, folder):
    """Run a copy of a deck of the project in the run folder, where its includes are, and report its CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(Path(deck).read_text(), name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: {used:.1f} s of CPU", flush=True)
    return output


def loads_include(loads):
    return "".join(f".param c_{name}={value:.4f}f\n" for name, value in sorted(loads.items()))


def shifts_include(shifts):
    """The alter target, run and one-sigma shift of every device, as the path deck reads them."""
    runs = {id(shift): index for index, run in enumerate(shift_runs(shifts)) for shift in run}
    return (f"set shift_runs = ( {' '.join(str(index) for index in range(len(shift_runs(shifts))))} )\n"
            f"set shift_count = {len(shifts)}\n"
            f"set shift_targets = ( {' '.join(shift.target for shift in shifts)} )\n"
            f"set shift_run = ( {' '.join(str(runs[id(shift)]) for shift in shifts)} )\n"
            f"set shift_volts = ( {' '.join(f'{shift.sigma_v:.5f}' for shift in shifts)} )\n")


# loads of the array, from the extracted netlist

CELL_LINES = ["vdda", "rbl", "rwl", "rwlb", "wbl", "wblb", "wwl"]
LOAD_LINES = CELL_LINES[:-1] + ["wwl_near", "wwl_far", "wwl_pair"]
LOAD_NAMES = [f"c_{line}_ff" for line in LOAD_LINES] + [f"c_cell_{line}_ff" for line in CELL_LINES]


def lumped_loads(values, columns=16):
    """Lumped loads of the path and write decks (fF).

    The path deck places real bitcells on the rows in ROW_BITS and the write deck on the rows
    in WRITE_START, so their share of each line is taken out of the array's: a bitline carries
    the array less those cells, and a word line with a real cell the array's line less one
    cell. The path deck's VDDA gets one column's share of the array rail, less its own cells.
    Each byte's write word line is measured with the other one held, so the coupling between
    them (wwl_pair) is taken out of both and placed between the two lines. The write deck's
    real cells are in the far byte.
    """
    loads = {line: values[f"c_{line}_ff"] for line in LOAD_LINES}
    loads["rbl_shared"] = values["c_rbl_ff"] - len(ROW_BITS) * values["c_cell_rbl_ff"]
    loads["vdda_shared"] = values["c_vdda_ff"] / columns - len(ROW_BITS) * values["c_cell_vdda_ff"]
    for line in ("wbl", "wblb"):
        loads[f"{line}_shared"] = values[f"c_{line}_ff"] - len(WRITE_START) * values[f"c_cell_{line}_ff"]
    for line in ("rwl", "rwlb"):
        loads[f"{line}_shared"] = values[f"c_{line}_ff"] - values[f"c_cell_{line}_ff"]
    for byte in ("near", "far"):
        loads[f"wwl_{byte}_ground"] = values[f"c_wwl_{byte}_ff"] - values["c_wwl_pair_ff"]
    loads["wwl_far_shared"] = loads["wwl_far_ground"] - values["c_cell_wwl_ff"]
    bad = [name for name, value in loads.items() if not value > 0]
    if bad:
        raise SystemExit(f"the derived loads {', '.join(bad)} are not positive: {loads}")
    return loads


# threshold shifts of the read path

@dataclass
class Shift:
    """A threshold shift on one device of the path deck, and the data edges that pass through it."""

    part: str
    label: str
    path: str
    device: Transistor
    edges: tuple = EDGES

    @property
    def sigma_v(self):
        return model.vth_sigma_v(self.device.kind, self.device.width_um, self.device.length_um)

    @property
    def target(self):
        return f"@n.{self.path}.nsg13_lv_{self.device.kind}[delvto]"


def path_shifts(decoder, buffer, bitcell):
    """Every device whose threshold is shifted, named by part."""
    roles = cell_roles(bitcell)
    shifts = [Shift("clock", name, f"xdec.{name.lower()}", decoder[name]) for name in CLOCK_DEVICES]
    for edge, row in TIMED_ROWS.items():
        shifts += [Shift("decoder", name, f"xdec.{name.lower()}", decoder[name], (edge,)) for name in decoder_devices(row)]
    for (edge, row), role in zip(TIMED_ROWS.items(), ("read_p", "read_n")):
        for name in (role, "pass_n", "pass_p"):
            device = roles[name]
            shifts.append(Shift("bitline", f"row{row}.{name}", f"xc{row}.{device.name.lower()}", device, (edge,)))
    shifts += [Shift("buffer", name, f"xbuf.{name.lower()}", buffer[name]) for name in BUFFER_DEVICES]
    return shifts


def shift_runs(shifts):
    """Shifts grouped into runs.

    Each timed read passes through its own row only, so a device of the rising read's row
    and one of the falling read's row share a run: each read sees one of them alone.
    """
    runs = [[shift] for shift in shifts if shift.edges == EDGES]
    rising = [shift for shift in shifts if shift.edges == ("rise",)]
    falling = [shift for shift in shifts if shift.edges == ("fall",)]
    runs += [[shift for shift in pair if shift] for pair in zip_longest(rising, falling)]
    return runs


# parts of the read path

PATH_NAMES = [f"{part}_{edge}" for edge in EDGES for part in PARTS]


def path_names(shifts):
    return PATH_NAMES + [f"{edge}_shift{index}" for index in range(len(shift_runs(shifts))) for edge in EDGES]


def read_parts(path, shifts, edge, bitline_ff, pair_ff):
    """Parts of one data edge, each device's slope taken from its one-sigma shift, and the bitline's loads."""
    nominal = sum(path[f"{part}_{edge}"] for part in PARTS)
    runs = {id(shift): index for index, run in enumerate(shift_runs(shifts)) for shift in run}
    parts = []
    for part in PARTS:
        devices = [model.Device(shift.label, shift.device.kind, shift.device.width_um, shift.device.length_um,
                                (path[f"{edge}_shift{runs[id(shift)]}"] - nominal) * 1e9 / shift.sigma_v)
                   for shift in shifts if shift.part == part and edge in shift.edges]
        loads = (bitline_ff, pair_ff) if part == "bitline" else (None, None)
        parts.append(model.Part(part, path[f"{part}_{edge}"] * 1e9, devices, *loads))
    return parts


# energies

COLUMN_NAMES = ([f"{part}_{edge}" for edge in EDGES for part in PARTS] + ["leakage_uw"]
                + [f"{kind}{read}" for read in WORD_READS for kind in ("word", "address", "energy")])


def energy_reads(column):
    """The fitted reads of the read path deck, each from the word and address of the read before."""
    reads = []
    for read in FIT_READS:
        words = [column[f"word{index}"] for index in (read - 1, read)]
        addresses = [column[f"address{index}"] for index in (read - 1, read)]
        if any(value != int(value) or not 0 <= value <= 0xFFFF for value in words + addresses):
            raise SystemExit(f"read {read} of the read path deck gives no whole word or address: {words}, {addresses}")
        reads.append(model.EnergyRead(int(words[0]), int(words[1]), int(addresses[0]), int(addresses[1]),
                                      column[f"energy{read}"] * 1e-3))
    return reads


def deck_writes(values, supply):
    """The charged writes of the write deck as the model sees them, each with its supply charge as energy.

    Column 15 is the deck's only real column, so each row is a word of bit 15 alone, and every
    other column holds 0 with DA at 0. Each written row's cell must hold what the mask leaves in it.
    """
    rows = {row: bit << COLUMN for row, bit in WRITE_START.items()}
    address, bus, mask_before = WRITES[0][0], WRITES[0][1] << COLUMN, WRITES[0][2]
    writes, wrong = [], []
    for index, (row, bit, mask) in enumerate(WRITES):
        word = bit << COLUMN
        if index:
            writes.append(model.EnergyWrite(bus, word, rows[row], address, row, mask_before, mask,
                                            -values[f"charge{index}"] * supply * 1e12))
        rows[row] = model.written_word(rows[row], word, mask)
        if abs(values[f"stored{index}"] - supply * (rows[row] >> COLUMN)) > supply / 4:
            wrong.append(index)
        bus, address, mask_before = word, row, mask
    if wrong:
        raise SystemExit(f"the write deck did not store writes {wrong}")
    return writes


def write_energy(values, supply):
    """Write energy parameters fitted to the write deck's writes.

    Writes 1 to 6 take whole words and move a cell, the bus and AA0 in turn. Writes 7 to 12
    take no byte, the near byte and the far byte twice each, the first of each pair turning
    enables on or off. Writes 13 to 15 take one byte or both while the bus, the far cell or an
    enable moves, so the fit is left with some freedom to show how well the terms add. The
    model charges every address bit at the rate of AA0. The cells' leakage is already in the
    read model, so it comes out of every write, while that of the decoder and the 16 drivers
    goes back in per cycle. Returns the parameters, the writes and each write's fitted energy.
    """
    writes = deck_writes(values, supply)
    leak = {block: sum(values[f"leak_{block}_{rail}"] for rail in rails) * supply * 1e6 for block, rails in WRITE_METERS.items()}
    for write in writes:
        write.energy_pj -= leak["cells"] * WINDOW_NS * 1e-3
    energy, fitted = model.fit_write_energy(writes, leak["decoder"] + leak["drivers"], WINDOW_NS)
    return energy, writes, fitted


# writes of the write deck as (row, bit of column 15, byte mask), and its ammeters by block
WRITES = [(15, 1, 3), (15, 1, 3), (14, 1, 3), (14, 1, 3), (15, 0, 3), (14, 0, 3), (15, 0, 3), (15, 0, 0),
          (15, 0, 0), (15, 0, 1), (15, 0, 1), (15, 0, 2), (15, 0, 2), (15, 1, 1), (14, 1, 2), (14, 1, 3)]
WRITE_METERS = {"decoder": ("vddp", "vdd"), "drivers": ("vddp",), "cells": ("vdda",)}
WRITE_NAMES = ([f"charge{write}" for write in range(1, len(WRITES))] + [f"stored{write}" for write in range(len(WRITES))]
               + [f"leak_{block}_{rail}" for block, rails in WRITE_METERS.items() for rail in rails])


def bench_sequence(read, case="tests/cases/read_energy.toml"):
    """Model energies of the read_energy bench's own sequence."""
    try:
        settings = tomllib.loads(Path(case).read_text())
        program = stimulus.read_energy_program(settings["seed"], settings["repeats"], settings["randoms"], settings["tries"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"cannot build the read_energy sequence from {case}: {error!r}") from None
    reads = [(cycle.read, program.array[cycle.read]) for cycle in program.cycles]
    energies = model.bench_sequence_energy(read, reads, program.bitlines, BENCH_PERIOD_NS)
    return model.ratio_figures(energies, settings["repeats"])


def iterations(folder, names):
    total = 0
    for name in names:
        found = re.findall(r"Total iterations = (\d+)", (Path(folder) / f"{name}.log").read_text())
        if not found:
            raise SystemExit(f"{name}.log reports no Newton iterations")
        total += int(found[-1])
    return total


def main():
    header, cells = spice.header_and_cells()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set to a number: run this through the sign-off command") from None
    text = cells.read_text()
    pair_ff = pair_capacitance_ff(text)
    decoder_copy = renamed_copy(subcircuit(text, "issra_read_decoder"), "model_read_decoder")
    shifts = path_shifts(transistors(decoder_copy), transistors(subcircuit(text, "issra_read_buffer")),
                         transistors(subcircuit(text, "issra_bitcell")))
    write_setup(folder, header, cells, decoder_copy + sleep_share(subcircuit(text, "issra_sleep")))
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {supply} V, "
          f"{len(shifts)} devices to shift in {len(shift_runs(shifts))} runs, "
          f"RBL{COLUMN} to RBL{PAIR_COLUMN} {pair_ff:.3f} fF in the extracted array", flush=True)

    # derive the lumped loads from the extracted array
    values = spice.printed(run_deck(DECKS / "loads.sp", "loads", folder), LOAD_NAMES)
    loads = lumped_loads(values)
    (folder / "loads.inc").write_text(loads_include(loads))
    (folder / "shifts.inc").write_text(shifts_include(shifts))
    print("array lines: " + ", ".join(f"{line.upper()} {values[f'c_{line}_ff']:.2f} fF" for line in LOAD_LINES), flush=True)

    # time the read path on those loads, shifting one device at a time
    path = spice.printed(run_deck(DECKS / "path.sp", "path", folder), path_names(shifts))

    # simulate the write path on its loads, whole words and single bytes
    write_values = spice.printed(run_deck(DECKS / "write.sp", "write", folder), WRITE_NAMES)

    # read the extracted array with mixed transitions, and time its critical column with the pair apart
    output = run_deck(READ_PATH_DECK, "column", folder)
    if not re.search(r"^read_path: PASS\s*$", output, re.M):
        raise SystemExit("the read path deck did not pass its own checks: see column.log")
    column = spice.printed(output, COLUMN_NAMES)

    # assemble the model
    try:
        energy, fitted = model.fit_read_energy(energy_reads(column), column["leakage_uw"], WINDOW_NS)
        write, writes, write_fitted = write_energy(write_values, supply)
        parameters = model.Parameters(os.environ.get("SIGNOFF_CORNER", ""),
                                      read_parts(path, shifts, "rise", values["c_rbl_ff"], pair_ff),
                                      read_parts(path, shifts, "fall", values["c_rbl_ff"], pair_ff), energy, write)
        rising, falling, worst = parameters.access()
        together = parameters.access(model.PAIR_SHARES["together"])
        sequence = bench_sequence(parameters.read)
    except model.ModelError as error:
        raise SystemExit(f"model: {error}") from None
    model.save_parameters(folder / "model.json", parameters)
    reads = energy_reads(column)
    fit_error = max(abs(value - read.energy_pj) / read.energy_pj for value, read in zip(fitted, reads)) * 100
    write_fit_error = max(abs(value - item.energy_pj) / item.energy_pj
                          for value, item in zip(write_fitted, writes)) * 100
    transistor_rise = sum(column[f"{part}_rise"] for part in PARTS) * 1e9
    transistor_fall = sum(column[f"{part}_fall"] for part in PARTS) * 1e9
    model_ns, transistor_ns = max(rising.mean_ns, falling.mean_ns), max(transistor_rise, transistor_fall)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cost: {used.ru_utime + used.ru_stime:.1f} s of CPU in ngspice", flush=True)
    for read, value in zip(reads, fitted):
        print(f"read {read.address_before:2d} to {read.address_after:2d}, {read.before:04X} to {read.after:04X}: "
              f"{read.energy_pj:.4f} pJ simulated, {value:.4f} pJ fitted", flush=True)
    for item, value in zip(writes, write_fitted):
        print(f"write {item.address_before:2d} to {item.address_after:2d}, mask {item.mask_before} to {item.mask}, "
              f"bus {item.bus_before:04X} to {item.word:04X} over {item.stored:04X}: "
              f"{item.energy_pj:.4f} pJ simulated, {value:.4f} pJ fitted", flush=True)

    figures = {
        **{f"load_{line}_ff": values[f"c_{line}_ff"] for line in LOAD_LINES},
        "load_pair_ff": pair_ff,
        **{f"{part}_{edge}_ns": path[f"{part}_{edge}"] * 1e9 for edge in EDGES for part in PARTS},
        **{f"transistor_{part}_{edge}_ns": column[f"{part}_{edge}"] * 1e9 for edge in EDGES for part in PARTS},
        "access_model_rise_ns": rising.mean_ns, "access_model_fall_ns": falling.mean_ns,
        "access_sigma_rise_ns": rising.sigma_ns, "access_sigma_fall_ns": falling.sigma_ns,
        "access_together_rise_ns": together[0].mean_ns, "access_together_fall_ns": together[1].mean_ns,
        "bitline_drive_rise_kohm": parameters.rising[PARTS.index("bitline")].drive_kohm,
        "bitline_drive_fall_kohm": parameters.falling[PARTS.index("bitline")].drive_kohm,
        "access_model_ns": model_ns, "access_sigma_ns": worst.sigma_ns, "access_4sigma_ns": worst.four_sigma_ns,
        "access_transistor_rise_ns": transistor_rise, "access_transistor_fall_ns": transistor_fall,
        "access_transistor_ns": transistor_ns, "access_error_pct": model.access_error_pct(model_ns, transistor_ns),
        "energy_fixed_dynamic_pj": energy.fixed_dynamic_pj, "energy_rise_pj": energy.rise_pj, "energy_fall_pj": energy.fall_pj,
        "energy_pair_pj": energy.pair_pj, "energy_pair_cv2_pj": pair_ff * supply ** 2 * 1e-3,
        "energy_address_low_pj": energy.address_low_pj, "energy_address_high_pj": energy.address_high_pj,
        "energy_fit_error_pct": fit_error, "leakage_uw": energy.leakage_uw,
        "energy_toggle_half_pj": energy.toggle_pj(0.5, BENCH_PERIOD_NS),
        "energy_toggle_full_pj": energy.toggle_pj(1.0, BENCH_PERIOD_NS),
        "energy_fixed_pj": sequence["fixed_pj"], "energy_random_pj": sequence["random_pj"],
        "energy_ratio_pct": sequence["ratio_pct"],
        "write_fixed_dynamic_pj": write.fixed_dynamic_pj, "write_near_byte_pj": write.near_byte_pj,
        "write_far_byte_pj": write.far_byte_pj, "write_near_line_cv2_pj": values["c_wwl_near_ff"] * supply ** 2 * 1e-3,
        "write_far_line_cv2_pj": values["c_wwl_far_ff"] * supply ** 2 * 1e-3, "write_lone_byte_pj": write.lone_byte_pj,
        "write_line_pair_cv2_pj": values["c_wwl_pair_ff"] * supply ** 2 * 1e-3,
        "write_enable_on_pj": write.enable_on_pj, "write_enable_off_pj": write.enable_off_pj,
        "write_bus_pj": write.bus_pj, "write_flip_pj": write.flip_pj,
        "write_address_pj": write.address_pj, "write_leakage_uw": write.leakage_uw,
        "write_fit_error_pct": write_fit_error,
        "newton_iterations": iterations(folder, ["loads", "path", "write", "column"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

# Read path model bench
import os
import re
import resource
import tomllib
from dataclasses import dataclass
from itertools import zip_longest
from pathlib import Path

from issra import model, spice, stimulus

PERIOD_NS = 20.0
HIGH_NS = 10.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
ADDRESS_LEAD_NS = 5.0
WINDOW_LEAD_NS = 7.0
SETTLE_NS = 8.0
IDLE_TAIL_NS = 20.0
LEAK_WINDOW_NS = 5.0
STEP_NS = 1

# ammeters from each rail into each block, for the leakage of each
READ_METERS = {"decoder": ("vddp", "vdd"), "buffer": ("vddp", "vdd"), "cells": ("vdda",), "gate": ("vdd",)}
WRITE_METERS = {"decoder": ("vddp", "vdd"), "drivers": ("vddp",), "cells": ("vdda",)}
BENCH_PERIOD_NS = stimulus.PERIOD * 1e9

# Every run starts from .ic on the cells, bitlines and rails with uic, and the rest settles
# before the first edge. The operating point under .ic passed a singular matrix in gmin and
# in source stepping on some threshold shifts, and for the column it cost more than the run.
FROM_IC = "uic"
MINIMUM_WIDTH_UM = 0.15

# the critical column and the rows read on it, with the bit each holds there
COLUMN = 15
ROW_BITS = {15: 1, 14: 0, 12: 0, 8: 0}

# Reads of the path deck. Reads 0 and 1 give the rising and falling access, and reads 2 to 7
# give the energies: 14 after 14 and 15 after 15 cost the fixed energy, 15 after 14 adds a
# rising bitline and an AB0 toggle, 14 after 15 a falling one and an AB0 toggle, 12 after 14
# an AB1 toggle and 8 after 12 an AB2 toggle.
PATH_READS = [15, 14, 14, 15, 15, 14, 12, 8]
TIMING_READS = 2

# devices of the read path whose thresholds are shifted, by part
CLOCK_DEVICES = ["XMCK1P", "XMCK1N", "XMCK2P", "XMCK2N"]
BUFFER_DEVICES = ["XMSP", "XMSN", "XMKP1", "XMKP2", "XMKN1", "XMKN2", "XMQIP", "XMQSP", "XMQSN"]


def decoder_devices(row):
    """The predecoder NAND3 and inverter of the row's group, its NAND2 and RWL and RWLB drivers."""
    group = row % 4
    return [f"XMPCN_{group}", f"XMPAN_{group}", f"XMPBN_{group}", f"XMPIP_{group}",
            f"XMRAN_{row}", f"XMRBN_{row}", f"XMWAP_{row}", f"XMWIP_{row}", f"XMBN_{row}"]


def edge_time_ns(read):
    return FIRST_EDGE_NS + read * PERIOD_NS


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


# shared deck pieces

def pwl(points):
    return "pwl(" + " ".join(f"{time_ns:.4f}n {level:.4f}" for time_ns, level in points) + ")"


def clock_points(cycles, supply):
    """One clock pulse of HIGH_NS for each access, from edge_time_ns of each."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = edge_time_ns(cycle)
        points += [(rise, 0.0), (rise + EDGE_NS, supply), (rise + HIGH_NS, supply), (rise + HIGH_NS + EDGE_NS, 0.0)]
    return points


def read_sources(reads, supply):
    """CLKB, REB, the address, READY and ISO through kit buffers on the bench supply."""
    lines = [f"vclkb clkb_drive 0 {pwl(clock_points(len(reads), supply))}"]
    for bit in range(4):
        points = [(0.0, supply * ((reads[0] >> bit) & 1))]
        for read in range(1, len(reads)):
            change = edge_time_ns(read) - ADDRESS_LEAD_NS
            points += [(change, supply * ((reads[read - 1] >> bit) & 1)), (change + EDGE_NS, supply * ((reads[read] >> bit) & 1))]
        lines.append(f"vab{bit} ab{bit}_drive 0 {pwl(points)}")
    lines += [f"vreb reb_drive 0 {supply}", f"vready ready_drive 0 {supply}", "viso iso_drive 0 0"]
    lines += [f"xb{pin} {pin} {pin}_drive vbench 0 sg13g2_buf_1" for pin in ("clkb", "ab0", "ab1", "ab2", "ab3", "reb", "ready", "iso")]

    # wires of the core on the decoder's inputs, and the sequencer's clock gate, idle while awake
    lines += ["cclkb clkb 0 14f", "cclkb_sequencer clkb 0 2f", "creb reb 0 3f", "ciso iso 0 40f", "cready ready 0 28f"]
    lines += [f"cab{bit} ab{bit} 0 3f" for bit in range(4)]
    lines += ["xgate gclk clkb 0 gate_vdd 0 sg13g2_lgcp_1"]
    return lines


def decoder_instance(name, subckt):
    rows = range(16)
    return (f"xdec clkb reb ab0 ab1 ab2 ab3 iso ready " + " ".join(f"rwl{row}" for row in rows) + " "
            + " ".join(f"rwlb{row}" for row in rows) + f" decoder_vddp decoder_vdd 0 {subckt}").replace("xdec", name, 1)


def output_load(qb):
    """One inv_1 input and 10 fF of routing outside, and the core's 2 fF to the pin."""
    return [f"xnext_{qb} next_{qb} {qb} vbench 0 sg13g2_inv_1", f"croute_{qb} {qb} 0 10f", f"cpin_{qb} {qb} 0 2f"]


def rails(supply, sleep, meters):
    """VDD, the sleep block awake, and a 0 V ammeter from each rail into each block."""
    lines = [f"vsupply vdd 0 {supply}", f"vbench vbench 0 {supply}", "voff off_drive 0 0",
             "xboff off off_drive vbench 0 sg13g2_buf_1", f"xsleep off off vdd vddp vdda 0 {sleep}"]
    lines += [f"v{block}_{rail} {rail} {block}_{rail} 0" for block, names in meters.items() for rail in names]
    return lines


def charge_run(first, count, meters):
    """The transient, one supply charge for each access from first on, and the leakage at the end."""
    stop = edge_time_ns(count - 1) + PERIOD_NS - WINDOW_LEAD_NS + IDLE_TAIL_NS
    lines = [".control", f"tran {STEP_NS}n {stop:.1f}n {FROM_IC}", "rusage totiter"]
    names = []
    for access in range(first, count):
        start = edge_time_ns(access) - WINDOW_LEAD_NS
        lines.append(f"meas tran charge{access} integ i(vsupply) from={start:.2f}n to={start + PERIOD_NS:.2f}n")
        names.append(f"charge{access}")
    measures, found = leakage_measures(meters, stop)
    return lines + measures, names + found


def leakage_measures(meters, stop_ns):
    """Each block's current at the end of the run, after an idle tail with no edge in it.

    The start from .ic leaves slow nodes moving for several ns, which reads as leakage, so
    the current is taken long after the last edge instead.
    """
    lines, names = [], []
    for block, names_of_rails in meters.items():
        for rail in names_of_rails:
            names.append(f"leak_{block}_{rail}")
            lines.append(f"meas tran {names[-1]} avg i(v{block}_{rail}) from={stop_ns - LEAK_WINDOW_NS:.1f}n to={stop_ns:.1f}n")
    return lines, names


def leakage_uw(values, meters, block, supply):
    return sum(values[f"leak_{block}_{rail}"] for rail in meters[block]) * supply * 1e6


def boundaries(read, bitline, output):
    """The parts of one read as (part, from node, rising, to node, rising), CLKB to QB."""
    row, rising = PATH_READS[read], read == 0
    return [("clock", "clkb", True, "xdec.ck", True), ("decoder", "xdec.ck", True, f"rwl{row}", True),
            ("bitline", f"rwl{row}", True, bitline, rising), ("buffer", bitline, rising, output, rising)]


def part_measures(read, bitline, output, supply):
    """Measures of each part of a read, from one node's 50% crossing to the next."""
    half, after = supply / 2, edge_time_ns(read) - 1
    edge = "rise" if read == 0 else "fall"
    lines, names = [], []
    for part, first, first_up, second, second_up in boundaries(read, bitline, output):
        names.append(f"{part}_{edge}")
        lines.append(f"meas tran {names[-1]} trig v({first}) val={half:.4f} {'rise' if first_up else 'fall'}=1 td={after:.3f}n "
                     f"targ v({second}) val={half:.4f} {'rise' if second_up else 'fall'}=1 td={after:.3f}n")
    return lines, names


def total_measure(name, read, output, rising, supply):
    half, after = supply / 2, edge_time_ns(read) - 1
    return (f"meas tran {name} trig v(clkb) val={half:.4f} rise=1 td={after:.3f}n "
            f"targ v({output}) val={half:.4f} {'rise' if rising else 'fall'}=1 td={after:.3f}n")


# loads of the array, from the extracted netlist

# each line's step as (start ns, from, to in shares of the supply), one after the other
STEPS = {"vdda": (0.5, 1, 0.9), "rbl": (3.0, 0, 1), "rwl": (4.5, 0, 1), "rwlb": (4.5, 1, 0), "wbl": (6.0, 0, 1),
         "wblb": (6.0, 1, 0), "wwl": (7.5, 0, 1)}
RAMP_NS = 0.5
LOADS_STOP_NS = 9.0
LOAD_LINES = list(STEPS)


def step(line, supply):
    """The line's step, and for VDDA its return, before any read or write line moves."""
    start, low, high = STEPS[line]
    points = [(0, low * supply), (start, low * supply), (start + RAMP_NS, high * supply)]
    if line == "vdda":
        points += [(start + 3 * RAMP_NS, high * supply), (start + 4 * RAMP_NS, low * supply)]
    return pwl(points)


def loads_deck(header, cells, supply):
    """Charge drawn by the lines of row 15 and column 15 of the array, and by the same pins of one bitcell.

    Each line moves once, as a read or a write moves it. Every RBL rises together, as on a
    read of 0xFFFF, so the coupling between bitlines draws nothing, as in the column run.
    WBL15 and WBLB15 swap, as on a bus toggle, while the other columns hold a one, and WWL15
    rises onto row 15, which holds ones, so no cell flips. VDDA dips by a tenth first, while
    every access device is off, so that no bitline feeds current into it.
    """
    zeros = " ".join(["0"] * 15)
    lines = ["model loads", f'.include "{header}"', f'.include "{cells}"', f"vhigh high 0 {supply}"]
    lines += [f"v{line}15 {line}15 0 {step(line, supply)}" for line in LOAD_LINES]
    lines += [f"vrbl_rest rbl_rest 0 {step('rbl', supply)}"]
    lines.append("xarr " + " ".join(["high"] * 15) + " wbl15 " + zeros + " wblb15 " + " ".join(["rbl_rest"] * 15) + " rbl15 "
                 + zeros + " wwl15 " + zeros + " rwl15 " + " ".join(["high"] * 15) + " rwlb15 vdda15 0 issra_array")
    lines += [f"vcell_{line} cell_{line} 0 {step(line, supply)}" for line in LOAD_LINES]
    lines.append("xcell cell_wbl cell_wblb cell_wwl cell_rwl cell_rwlb cell_rbl cell_vdda 0 issra_bitcell")

    # start row 15 and the lone cell at one, every other cell at zero
    for row in range(16):
        bit = int(row == 15)
        lines += [f".ic v(xarr.xr{row}_xc{column}_q)={supply * bit} v(xarr.xr{row}_xc{column}_qb)={supply * (1 - bit)}"
                  for column in range(16)]
    lines.append(f".ic v(xcell.q)={supply} v(xcell.qb)=0")

    lines += [".control", f"tran 0.1n {LOADS_STOP_NS}n", "rusage totiter"]
    for line in LOAD_LINES:
        start, low, high = STEPS[line]
        for name, source in ((line, f"{line}15"), (f"cell_{line}", f"cell_{line}")):
            lines += [f"meas tran q_{name} integ i(v{source}) from={start - 0.3:.1f}n to={start + 1.2:.1f}n",
                      f"let c_{name}_ff = abs(q_{name}) / {abs(high - low) * supply:.5f} * 1e15", f"print c_{name}_ff"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lumped_loads(values, columns=16):
    """Lumped loads of the path and write decks (fF).

    The path deck places real bitcells on the rows in ROW_BITS and the write deck on the rows
    in WRITE_START, so their share of each line is taken out of the array's: a bitline carries
    the array less those cells, and a word line with a real cell the array's line less one
    cell. The path deck's VDDA gets one column's share of the array rail, less its own cells.
    """
    loads = {line: values[f"c_{line}_ff"] for line in LOAD_LINES}
    loads["rbl_shared"] = values["c_rbl_ff"] - len(ROW_BITS) * values["c_cell_rbl_ff"]
    loads["vdda_shared"] = values["c_vdda_ff"] / columns - len(ROW_BITS) * values["c_cell_vdda_ff"]
    for line in ("wbl", "wblb"):
        loads[f"{line}_shared"] = values[f"c_{line}_ff"] - len(WRITE_START) * values[f"c_cell_{line}_ff"]
    for line in ("rwl", "rwlb", "wwl"):
        loads[f"{line}_shared"] = values[f"c_{line}_ff"] - values[f"c_cell_{line}_ff"]
    bad = [name for name, value in loads.items() if not value > 0]
    if bad:
        raise SystemExit(f"the derived loads {', '.join(bad)} are not positive: {loads}")
    return loads


# read path with lumped loads

EDGES = ("rise", "fall")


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

    def alter(self, volts):
        return f"alter @n.{self.path}.nsg13_lv_{self.device.kind}[delvto]={volts:.5f}"


def path_shifts(decoder, buffer, bitcell):
    """Every device whose threshold is shifted, named by part."""
    roles = cell_roles(bitcell)
    shifts = [Shift("clock", name, f"xdec.{name.lower()}", decoder[name]) for name in CLOCK_DEVICES]
    for row, edge in zip(PATH_READS[:TIMING_READS], EDGES):
        shifts += [Shift("decoder", name, f"xdec.{name.lower()}", decoder[name], (edge,)) for name in decoder_devices(row)]
    for row, edge, role in zip(PATH_READS[:TIMING_READS], EDGES, ("read_p", "read_n")):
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


def path_deck(header, cells, copies, loads, shifts, supply):
    """The read path of the critical column on lumped loads, with the bench's copies of the decoder and sleep block."""
    lines = ["model read path", f'.include "{header}"', f'.include "{cells}"', f'.include "{stdcells()}"']
    lines += copies
    lines += rails(supply, "model_sleep", READ_METERS)
    lines += read_sources(PATH_READS, supply)
    lines.append(decoder_instance("xdec", "model_read_decoder"))

    # word lines: the array's load, less one cell where a real cell hangs on the line
    for row in range(16):
        shared = "_shared" if row in ROW_BITS else ""
        lines += [f"crwl{row} rwl{row} 0 {loads['rwl' + shared]:.4f}f", f"crwlb{row} rwlb{row} 0 {loads['rwlb' + shared]:.4f}f"]

    # the cells read on the critical column, the rest of it lumped on RBL and VDDA
    for row in ROW_BITS:
        lines.append(f"xc{row} 0 0 0 rwl{row} rwlb{row} rbl cells_vdda 0 issra_bitcell")
    lines += [f"crbl rbl 0 {loads['rbl_shared']:.4f}f", f"cvdda cells_vdda 0 {loads['vdda_shared']:.4f}f"]
    lines += ["xbuf rbl iso qb buffer_vddp buffer_vdd 0 issra_read_buffer"] + output_load("qb")

    # start each cell at its bit and RBL low
    for row, bit in ROW_BITS.items():
        lines.append(f".ic v(xc{row}.q)={supply * bit} v(xc{row}.qb)={supply * (1 - bit)}")
    lines.append(f".ic v(rbl)=0 v(vddp)={supply} v(vdda)={supply}")

    # run every read once for the energies, then idle for the leakage
    control, names = charge_run(TIMING_READS, len(PATH_READS), READ_METERS)
    lines += control
    lines += [f"print {name}" for name in names]

    # run the two timed reads alone for the parts
    short = edge_time_ns(TIMING_READS - 1) + SETTLE_NS
    lines += [f"tran {STEP_NS}n {short:.1f}n {FROM_IC}"]
    for read in range(TIMING_READS):
        measures, found = part_measures(read, "rbl", "qb", supply)
        lines += measures + [f"print {name}" for name in found]
        names += found

    # shift devices by one sigma and take the whole access again
    for index, run in enumerate(shift_runs(shifts)):
        lines += [shift.alter(shift.sigma_v) for shift in run] + [f"tran {STEP_NS}n {short:.1f}n {FROM_IC}"]
        for read, edge in enumerate(EDGES):
            name = f"shift{index}_{edge}"
            lines += [total_measure(name, read, "qb", read == 0, supply), f"print {name}"]
            names.append(name)
        lines += [shift.alter(0) for shift in run]
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines), names


# write path with lumped loads

# Writes of column 15 as (row, bit), from row 15 holding 1, row 14 holding 0 and DA15 at 1.
# Writes 1 and 3 change nothing and cost the fixed energy. Writes 2 and 5 flip a cell, write
# 4 flips one and toggles the bus, and write 6 changes only the address, each by AA0.
WRITES = [(15, 1), (15, 1), (14, 1), (14, 1), (15, 0), (14, 0), (15, 0)]
WRITE_START = {15: 1, 14: 0}


def write_sources(writes, supply):
    """CLKA, WEA, the address and DA15 through kit buffers, with the core's wires on them."""
    lines = [f"vclka clka_drive 0 {pwl(clock_points(len(writes), supply))}"]
    series = {f"aa{bit}": [(row >> bit) & 1 for row, _ in writes] for bit in range(4)}
    series["da15"] = [bit for _, bit in writes]
    for pin, levels in series.items():
        points = [(0.0, supply * levels[0])]
        for write in range(1, len(writes)):
            change = edge_time_ns(write) - ADDRESS_LEAD_NS
            points += [(change, supply * levels[write - 1]), (change + EDGE_NS, supply * levels[write])]
        lines.append(f"v{pin} {pin}_drive 0 {pwl(points)}")
    lines += [f"vwea wea_drive 0 {supply}", f"vready ready_drive 0 {supply}", "viso iso_drive 0 0", "vda_rest da_rest_drive 0 0"]
    lines += [f"xb{pin} {pin} {pin}_drive vbench 0 sg13g2_buf_1" for pin in ("clka", "wea", "aa0", "aa1", "aa2", "aa3", "da15",
                                                                             "da_rest", "ready", "iso")]
    lines += ["cclka clka 0 28f", "cwea wea 0 3f", "ciso iso 0 40f", "cready ready 0 28f", "cda15 da15 0 1f", "cda_rest da_rest 0 15f"]
    lines += [f"caa{bit} aa{bit} 0 3f" for bit in range(4)]
    return lines


def write_deck(header, cells, loads, supply):
    """The write decoder and all 16 write drivers on lumped lines, with two real cells on column 15."""
    lines = ["model write path", f'.include "{header}"', f'.include "{cells}"', f'.include "{stdcells()}"']
    lines += rails(supply, "issra_sleep", WRITE_METERS)
    lines += write_sources(WRITES, supply)
    lines.append("xwdec clka wea aa0 aa1 aa2 aa3 iso ready " + " ".join(f"wwl{row}" for row in range(16))
                 + " decoder_vddp decoder_vdd 0 issra_write_decoder")

    # drivers: 15 of them hold their zeros, column 15 writes
    for column in range(16):
        data, shared = ("da15", "_shared") if column == COLUMN else ("da_rest", "")
        lines += [f"xwd{column} clka {data} wbl{column} wblb{column} drivers_vddp 0 issra_write_driver",
                  f"cwbl{column} wbl{column} 0 {loads['wbl' + shared]:.4f}f",
                  f"cwblb{column} wblb{column} 0 {loads['wblb' + shared]:.4f}f"]
    for row in range(16):
        lines.append(f"cwwl{row} wwl{row} 0 {loads['wwl_shared' if row in WRITE_START else 'wwl']:.4f}f")
    for row, bit in WRITE_START.items():
        lines += [f"xw{row} wbl{COLUMN} wblb{COLUMN} wwl{row} 0 cells_vdda rbl_idle cells_vdda 0 issra_bitcell",
                  f".ic v(xw{row}.q)={supply * bit} v(xw{row}.qb)={supply * (1 - bit)}"]
    lines += ["vrbl_idle rbl_idle 0 0", f".ic v(vddp)={supply} v(vdda)={supply}"]

    control, names = charge_run(1, len(WRITES), WRITE_METERS)
    lines += control

    # check that each cell holds what was last written into it
    for write, (row, bit) in enumerate(WRITES):
        lines.append(f"meas tran stored{write} find v(xw{row}.q) at={edge_time_ns(write) + PERIOD_NS - WINDOW_LEAD_NS - 1:.2f}n")
        names.append(f"stored{write}")
    lines += [f"print {name}" for name in names] + [".endc", ".end", ""]
    return "\n".join(lines), names


def write_energy(values, supply):
    """Write energy parameters from the write deck's cycles.

    With F fixed, B a bus toggle, X a cell flip and A an address bit: cycles 1 and 3 cost F,
    2 and 5 F+X+A, 4 F+B+X+A and 6 F+A. The address bit is AA0, and the model charges every
    address bit at that rate. Leakage of the decoder and the 16 drivers goes back in per
    cycle, while the cells' leakage is already in the read model.
    """
    wrong = [write for write, (_, bit) in enumerate(WRITES) if abs(values[f"stored{write}"] - supply * bit) > supply / 4]
    if wrong:
        raise SystemExit(f"the write deck did not store writes {wrong}")
    energy = {write: -values[f"charge{write}"] * supply * 1e12 for write in range(1, len(WRITES))}
    fixed = (energy[1] + energy[3]) / 2
    address = energy[6] - fixed
    flip = (energy[2] + energy[5]) / 2 - fixed - address
    leak = {block: leakage_uw(values, WRITE_METERS, block, supply) for block in WRITE_METERS}
    return model.WriteEnergy(fixed_dynamic_pj=fixed - sum(leak.values()) * PERIOD_NS * 1e-3,
                             bus_pj=energy[4] - fixed - flip - address, flip_pj=flip, address_pj=address,
                             leakage_uw=leak["decoder"] + leak["drivers"])


# extracted critical column

def column_deck(header, cells, supply):
    """The real decoder, the extracted array, all 16 read buffers and the sleep block, for the two timed reads.

    Row 15 holds ones and every other row zeros, so every bitline rises on the first read
    and falls on the second. The write port is left out and its array pins held low.
    """
    zeros = " ".join(["0"] * 16)
    columns = range(16)
    lines = ["model critical column", f'.include "{header}"', f'.include "{cells}"', f'.include "{stdcells()}"']
    lines += rails(supply, "issra_sleep", READ_METERS)
    lines += read_sources(PATH_READS[:TIMING_READS], supply)
    lines.append(decoder_instance("xdec", "issra_read_decoder"))
    lines.append(f"xarr {zeros} {zeros} " + " ".join(f"rbl{column}" for column in columns) + f" {zeros} "
                 + " ".join(f"rwl{row}" for row in range(16)) + " " + " ".join(f"rwlb{row}" for row in range(16))
                 + " cells_vdda 0 issra_array")
    for column in columns:
        lines += [f"xbuf{column} rbl{column} iso qb{column} buffer_vddp buffer_vdd 0 issra_read_buffer"]
        lines += output_load(f"qb{column}")

    # start the cells at their words, every bitline low and the rails up
    for row in range(16):
        bit = int(row == PATH_READS[0])
        lines += [f".ic v(xarr.xr{row}_xc{column}_q)={supply * bit} v(xarr.xr{row}_xc{column}_qb)={supply * (1 - bit)}"
                  for column in columns]
    lines += [f".ic v(rbl{column})=0" for column in columns]
    lines.append(f".ic v(vddp)={supply} v(vdda)={supply}")

    short = edge_time_ns(TIMING_READS - 1) + SETTLE_NS
    lines += [".control", f"tran {STEP_NS}n {short:.1f}n {FROM_IC}", "rusage totiter"]
    names = []
    for read in range(TIMING_READS):
        measures, found = part_measures(read, f"rbl{COLUMN}", f"qb{COLUMN}", supply)
        lines += measures
        names += found
    lines += [f"print {name}" for name in names] + [".endc", ".end", ""]
    return "\n".join(lines), names


# model from the block figures

PARTS = ("clock", "decoder", "bitline", "buffer")
LOAD_NAMES = [f"c_{prefix}{line}_ff" for prefix in ("", "cell_") for line in LOAD_LINES]


def read_parts(path, shifts, edge, bitline_ff):
    """Parts of one data edge, each device's slope taken from its one-sigma shift, and the bitline's load."""
    nominal = sum(path[f"{part}_{edge}"] for part in PARTS)
    runs = {id(shift): index for index, run in enumerate(shift_runs(shifts)) for shift in run}
    parts = []
    for part in PARTS:
        devices = [model.Device(shift.label, shift.device.kind, shift.device.width_um, shift.device.length_um,
                                (path[f"shift{runs[id(shift)]}_{edge}"] - nominal) * 1e9 / shift.sigma_v)
                   for shift in shifts if shift.part == part and edge in shift.edges]
        parts.append(model.Part(part, path[f"{part}_{edge}"] * 1e9, devices, bitline_ff if part == "bitline" else None))
    return parts


def read_energy(path, supply):
    """Read energy parameters from the path deck's cycles.

    With F the fixed energy, R and D a rising and a falling bitline, L and H a low and a
    high address bit: cycles 2 and 4 cost F, 3 costs F+R+L, 5 F+D+L, 6 F+L and 7 F+H.
    Leakage is taken out of F and put back for the read port and array of the macro: the
    decoder, 16 buffers, 256 cells (the path deck's cells scaled) and the sequencer's clock
    gate. The rest of the sequencer is not in the model.
    """
    energy = {read: -path[f"charge{read}"] * supply * 1e12 for read in range(TIMING_READS, len(PATH_READS))}
    fixed = (energy[2] + energy[4]) / 2
    low, high = energy[6] - fixed, energy[7] - fixed
    leak = {block: leakage_uw(path, READ_METERS, block, supply) for block in READ_METERS}
    macro_uw = leak["decoder"] + 16 * leak["buffer"] + model.CELLS / len(ROW_BITS) * leak["cells"] + leak["gate"]
    return model.ReadEnergy(fixed_dynamic_pj=fixed - sum(leak.values()) * PERIOD_NS * 1e-3, rise_pj=energy[3] - fixed - low,
                            fall_pj=energy[5] - fixed - low, address_low_pj=low, address_high_pj=high, leakage_uw=macro_uw)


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
    subcircuit(text, "issra_array")
    decoder_copy = renamed_copy(subcircuit(text, "issra_read_decoder"), "model_read_decoder")
    shifts = path_shifts(transistors(decoder_copy), transistors(subcircuit(text, "issra_read_buffer")),
                         transistors(subcircuit(text, "issra_bitcell")))
    copies = decoder_copy + sleep_share(subcircuit(text, "issra_sleep"))
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {supply} V, "
          f"{len(shifts)} devices to shift in {len(shift_runs(shifts))} runs", flush=True)

    # derive the lumped loads from the extracted array
    values = spice.printed(spice.run(loads_deck(header, cells, supply), "loads", folder), LOAD_NAMES)
    loads = lumped_loads(values)
    print("array lines: " + ", ".join(f"{line.upper()} {values[f'c_{line}_ff']:.2f} fF" for line in LOAD_LINES), flush=True)

    # simulate the read path with those loads, shifting one device at a time
    deck, names = path_deck(header, cells, copies, loads, shifts, supply)
    path = spice.printed(spice.run(deck, "path", folder), names)

    # simulate the write path with its loads
    deck, names = write_deck(header, cells, loads, supply)
    writes = spice.printed(spice.run(deck, "write", folder), names)

    # simulate the extracted critical column
    deck, names = column_deck(header, cells, supply)
    column = spice.printed(spice.run(deck, "column", folder), names)

    # assemble the model
    try:
        parameters = model.Parameters(os.environ.get("SIGNOFF_CORNER", ""), read_parts(path, shifts, "rise", values["c_rbl_ff"]),
                                      read_parts(path, shifts, "fall", values["c_rbl_ff"]), read_energy(path, supply),
                                      write_energy(writes, supply))
        rising, falling, worst = parameters.access()
        sequence = bench_sequence(parameters.read)
    except model.ModelError as error:
        raise SystemExit(f"model: {error}") from None
    model.save_parameters(folder / "model.json", parameters)
    energy, write = parameters.read, parameters.write
    transistor_rise = sum(column[f"{part}_rise"] for part in PARTS) * 1e9
    transistor_fall = sum(column[f"{part}_fall"] for part in PARTS) * 1e9
    model_ns, transistor_ns = max(rising.mean_ns, falling.mean_ns), max(transistor_rise, transistor_fall)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cost: {used.ru_utime + used.ru_stime:.1f} s of CPU in ngspice", flush=True)

    figures = {
        **{f"load_{line}_ff": values[f"c_{line}_ff"] for line in LOAD_LINES},
        **{f"{part}_{edge}_ns": path[f"{part}_{edge}"] * 1e9 for edge in ("rise", "fall") for part in PARTS},
        **{f"transistor_{part}_{edge}_ns": column[f"{part}_{edge}"] * 1e9 for edge in ("rise", "fall") for part in PARTS},
        "access_model_rise_ns": rising.mean_ns, "access_model_fall_ns": falling.mean_ns,
        "access_sigma_rise_ns": rising.sigma_ns, "access_sigma_fall_ns": falling.sigma_ns,
        "bitline_drive_rise_kohm": parameters.rising[PARTS.index("bitline")].drive_kohm,
        "bitline_drive_fall_kohm": parameters.falling[PARTS.index("bitline")].drive_kohm,
        "access_model_ns": model_ns, "access_sigma_ns": worst.sigma_ns, "access_4sigma_ns": worst.four_sigma_ns,
        "access_transistor_rise_ns": transistor_rise, "access_transistor_fall_ns": transistor_fall,
        "access_transistor_ns": transistor_ns, "access_error_pct": model.access_error_pct(model_ns, transistor_ns),
        "energy_fixed_dynamic_pj": energy.fixed_dynamic_pj, "energy_rise_pj": energy.rise_pj, "energy_fall_pj": energy.fall_pj,
        "energy_address_low_pj": energy.address_low_pj, "energy_address_high_pj": energy.address_high_pj,
        "leakage_uw": energy.leakage_uw,
        "energy_toggle_half_pj": energy.toggle_pj(0.5, BENCH_PERIOD_NS),
        "energy_toggle_full_pj": energy.toggle_pj(1.0, BENCH_PERIOD_NS),
        "energy_fixed_pj": sequence["fixed_pj"], "energy_random_pj": sequence["random_pj"],
        "energy_ratio_pct": sequence["ratio_pct"],
        "write_fixed_dynamic_pj": write.fixed_dynamic_pj, "write_bus_pj": write.bus_pj, "write_flip_pj": write.flip_pj,
        "write_address_pj": write.address_pj, "write_leakage_uw": write.leakage_uw,
        "newton_iterations": iterations(folder, ["loads", "path", "write", "column"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

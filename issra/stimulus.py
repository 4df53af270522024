# Testbench stimulus
import argparse
import json
import random
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 50e-9
HIGH = 25e-9
CLKB_DELAY = 12.5e-9
EDGE = 100e-12
START = 20e-9
LAUNCH_AFTER_RISE = 0.5e-9
SAMPLE_BEFORE_EDGE = 1e-9
STOP_AFTER_SAMPLE = 3.5e-9
WORDS = 16
BITS = 16
BYTES = BITS // 8
BOTH_BYTES = 0b11

DATA_PINS = [f"DA{bit}" for bit in range(BITS)]
ENABLE_PINS = [f"WEA{byte}" for byte in range(BYTES)]
WRITE_PINS = ["CLKA"] + ENABLE_PINS + ["AA0", "AA1", "AA2", "AA3"] + DATA_PINS
READ_PINS = ["CLKB", "REB", "AB0", "AB1", "AB2", "AB3"]


@dataclass
class Cycle:
    write: tuple = None
    read: int = None


@dataclass
class Program:
    """What both ports do, cycle by cycle, and the state the macro starts in."""

    cycles: list
    array: list
    bitlines: int
    clka_running: bool = True
    clka_parked: int = 0
    sleep_release: int = None
    extra: dict = field(default_factory=dict)
    clkb_delay: float = None
    clkb_later: dict = field(default_factory=dict)

    def clkb_delay_at(self, cycle):
        """CLKB's delay behind CLKA in a cycle: the program's own, moved later from the cycles in clkb_later."""
        delay = CLKB_DELAY if self.clkb_delay is None else self.clkb_delay
        for first, later in sorted(self.clkb_later.items()):
            if cycle >= first:
                if later < delay:
                    raise ValueError(f"CLKB moves {(delay - later) * 1e9:.1f} ns earlier at cycle {first}, "
                                     "which shortens a cycle")
                delay = later
        return delay

    def clkb_rise(self, cycle):
        return clkb_rise(cycle, self.clkb_delay_at(cycle))

    def sample_time(self, cycle):
        return self.clkb_rise(cycle + 1) - SAMPLE_BEFORE_EDGE

    def stop_time(self):
        """End of the run: just past the sampling time of a read in the last cycle."""
        return self.sample_time(len(self.cycles) - 1) + STOP_AFTER_SAMPLE


def clka_rise(cycle):
    return START + cycle * PERIOD


def clkb_rise(cycle, delay=None):
    return START + cycle * PERIOD + (CLKB_DELAY if delay is None else delay)


def sample_time(cycle, delay=None):
    return clkb_rise(cycle + 1, delay) - SAMPLE_BEFORE_EDGE


def stop_time(cycles, delay=None):
    """End of the run: just past the sampling time of a read in the last cycle."""
    return sample_time(cycles - 1, delay) + STOP_AFTER_SAMPLE


def cell_node(prefix, row, column, node):
    """A node of one cell in the drawn array, whose extracted netlist is flat (xrR_xcC_q)."""
    return f"{prefix}.xarray.xr{row}_xc{column}_{node}"


def bit(word, index):
    return (word >> index) & 1


def write_fields(write):
    """Address, word and byte mask of a write; a write given without a mask writes both bytes.

    Bit b of the mask is WEA<b>, which enables DA[8b+7:8b]. A mask of 0 presents the address and
    data with both enables low.
    """
    address, word, *mask = write
    mask = mask[0] if mask else BOTH_BYTES
    if not 0 <= mask <= BOTH_BYTES:
        raise ValueError(f"byte mask {mask} of the write to word {address} is not 0 to {BOTH_BYTES}")
    return address, word, mask


def merge_bytes(old, new, mask):
    """The word after writing new over old, taking from new only the bytes that the mask enables."""
    enabled = sum(0xFF << (8 * byte) for byte in range(BYTES) if bit(mask, byte))
    return (old & ~enabled | new & enabled) & 0xFFFF


# port schedules

def clock_levels(rise, cycles, running, parked):
    """(time, level) corners of a clock, or a parked level when it does not run."""
    if not running:
        return [(0.0, parked)]
    points = [(0.0, 0)]
    for cycle in range(cycles + 1):
        up = rise(cycle)
        points += [(up, 0), (up + EDGE, 1), (up + HIGH, 1), (up + HIGH + EDGE, 0)]
    return points


def input_levels(values, rise):
    """An input that takes values[k] 0.5 ns after the rising edge of cycle k - 1.

    A controller's flip-flops launch the next word at the clock edge, so it sits on the pins
    through the whole high phase and the falling edge, where the latches reopen. Every cycle
    gets its corner points, changed or not, so that programs selected by one parameter share
    their time points.
    """
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        change = rise(cycle - 1) + LAUNCH_AFTER_RISE
        points += [(change, values[cycle - 1]), (change + EDGE, values[cycle])]
    return points


def port_levels(program):
    cycles = program.cycles
    levels = {
        "CLKA": clock_levels(clka_rise, len(cycles), program.clka_running, program.clka_parked),
        "CLKB": clock_levels(program.clkb_rise, len(cycles), True, 0),
    }
    writes = [cycle.write for cycle in cycles] + [None]
    reads = [cycle.read for cycle in cycles] + [None]

    # hold the last address and data while a port idles
    addresses, data, masks, last_address, last_data = [], [], [], 0, 0
    for write in writes:
        mask = 0
        if write:
            last_address, last_data, mask = write_fields(write)
        addresses.append(last_address)
        data.append(last_data)
        masks.append(mask)
    for byte, pin in enumerate(ENABLE_PINS):
        levels[pin] = input_levels([bit(mask, byte) for mask in masks], clka_rise)
    for index in range(4):
        levels[f"AA{index}"] = input_levels([bit(address, index) for address in addresses], clka_rise)
    for index in range(BITS):
        levels[f"DA{index}"] = input_levels([bit(word, index) for word in data], clka_rise)

    read_addresses, last_read = [], 0
    for read in reads:
        last_read = last_read if read is None else read
        read_addresses.append(last_read)
    levels["REB"] = input_levels([int(read is not None) for read in reads], program.clkb_rise)
    if program.sleep_release is not None:
        release = program.clkb_rise(program.sleep_release) + LAUNCH_AFTER_RISE
        levels["SLEEP"] = [(0.0, 1), (release, 1), (release + EDGE, 0)]
    for index in range(4):
        levels[f"AB{index}"] = input_levels([bit(address, index) for address in read_addresses], program.clkb_rise)
    return levels


def expected_reads(program):
    """Each read with the word it must return: the enabled bytes of earlier writes are visible.

    A read that a program marks as a case of its own (in extra["cases"], by cycle) carries that name.
    """
    memory, reads = list(program.array), []
    ignored = program.extra.get("first_read")
    cases = program.extra.get("cases", {})
    for number, cycle in enumerate(program.cycles):
        if cycle.read is not None and number != (ignored or 0) - 1:
            if cycle.write and cycle.write[0] == cycle.read:
                raise ValueError(f"cycle {number} reads the word that it writes")
            read = {"cycle": number, "address": cycle.read, "word": memory[cycle.read],
                    "clkb_rise": program.clkb_rise(number), "sample": program.sample_time(number)}
            if number in cases:
                read["case"] = cases[number]
            reads.append(read)
        if cycle.write:
            address, word, mask = write_fields(cycle.write)
            memory[address] = merge_bytes(memory[address], word, mask)
    return reads


# SPICE text

def _level_text(values):
    """A 0/1 level, or an expression that picks it by the selector parameter."""
    if len(set(values.values())) == 1:
        return "{vdd}" if next(iter(values.values())) else "0"
    chosen = "+".join(f"(pattern=={key})" for key, value in values.items() if value)
    return "{vdd*(" + chosen + ")}"


def pwl_sources(programs, pins):
    """One PWL source a pin; with several programs, each level picks its program by 'pattern'."""
    schedules = {key: port_levels(program) for key, program in programs.items()}
    lines = []
    for pin in pins:
        shapes = {key: schedule[pin] for key, schedule in schedules.items()}
        times = [[time for time, _ in shape] for shape in shapes.values()]
        if any(other != times[0] for other in times[1:]):
            raise ValueError(f"{pin} changes at different times in different programs")
        points = []
        for index, time in enumerate(times[0]):
            points.append(f"{time * 1e9:.4f}n {_level_text({key: shape[index][1] for key, shape in shapes.items()})}")
        lines.append(f"v{pin.lower()} {pin.lower()}_drive 0 pwl(" + " ".join(points) + ")")
    return lines


def start_cards(programs, prefix, card="ic"):
    """Array data and read bitlines at their starting values, per program."""
    lines = []
    for row in range(WORDS):
        for column in range(BITS):
            level = {key: bit(program.array[row], column) for key, program in programs.items()}
            inverse = {key: 1 - value for key, value in level.items()}
            q, qb = cell_node(prefix, row, column, "q"), cell_node(prefix, row, column, "qb")
            lines.append(f".{card} v({q})={_level_text(level)} v({qb})={_level_text(inverse)}")
    for column in range(BITS):
        level = {key: bit(program.bitlines, column) for key, program in programs.items()}
        lines.append(f".{card} v({prefix}.rbl{column})={_level_text(level)}")
    lines.append(f".{card} v({prefix}.vdda)={{vdd}} v({prefix}.vddp)={{vdd}}")
    return lines


# bench programs

def checkerboard(address):
    return 0xAAAA if address % 2 == 0 else 0x5555


def address_in_data(address):
    return address * 0x1111


def alternate_bytes(address):
    """Byte 0 alone (WEA = 01) at even addresses, byte 1 alone (WEA = 10) at odd ones."""
    return 0b01 if address % 2 == 0 else 0b10


PATTERNS = {
    1: checkerboard,
    2: lambda address: checkerboard(address) ^ 0xFFFF,
    3: address_in_data,
    4: address_in_data,
}
PATTERN_MASKS = {4: alternate_bytes}


def pattern_program(number):
    """Port A writes every word, port B reads it back one cycle later.

    Every word starts as the complement of its data, so every enabled cell flips and every
    masked cell sees its bitlines driven against it. The read bitlines start at the complement
    of the first word read.
    """
    data = PATTERNS[number]
    mask = PATTERN_MASKS.get(number, lambda address: BOTH_BYTES)
    cycles = [Cycle(write=(address, data(address), mask(address)), read=address - 1 if address else None)
              for address in range(WORDS)]
    cycles.append(Cycle(read=WORDS - 1))
    start = [data(address) ^ 0xFFFF for address in range(WORDS)]
    first = merge_bytes(start[0], data(0), mask(0))
    return Program(cycles, start, bitlines=first ^ 0xFFFF)


def traffic_program(seed, count):
    """Random writes and reads every cycle, never the same word in one cycle.

    The generator draws the 16 start words, then for each cycle the write address, the read
    address and the written word, then the starting read bitlines, and last a byte mask for each
    cycle from 0 to 3. Drawing the masks last keeps the addresses and data of the whole-word
    traffic of the same seed. A cycle with mask 0 presents its address and data with both
    enables low and writes nothing.
    """
    generator = random.Random(seed)
    start = [generator.getrandbits(BITS) for _ in range(WORDS)]
    accesses = []
    for _ in range(count):
        write = generator.randrange(WORDS)
        read = generator.choice([address for address in range(WORDS) if address != write])
        accesses.append((write, generator.getrandbits(BITS), read))
    bitlines = generator.getrandbits(BITS)
    masks = [generator.randrange(BOTH_BYTES + 1) for _ in range(count)]
    cycles = [Cycle(write=(write, word, mask), read=read) for (write, word, read), mask in zip(accesses, masks)]
    return Program(cycles, start, bitlines=bitlines)


def rising_bits(before, after):
    return bin(~before & after & 0xFFFF).count("1")


def read_energy_program(seed, repeats, randoms, tries):
    """Repeated reads of one word, then random reads whose data and address toggles equal their expectation.

    A random read raises on average 16 x 15/32 x 1/2 = 3.75 bitlines and toggles 2 of the 4 address
    bits, so 12 reads raise 45 bitlines and toggle 24 address bits. The random reads end on the
    repeated word, so every bitline that rose also fell. The search is bounded by tries.
    """
    generator = random.Random(seed)
    start = [generator.getrandbits(BITS) for _ in range(WORDS)]
    first = generator.randrange(WORDS)
    want_rising, want_address = round(randoms * 3.75), randoms * 2
    for _ in range(tries):
        addresses = [generator.randrange(WORDS) for _ in range(randoms - 1)] + [first]
        path = [first] + addresses
        rising = sum(rising_bits(start[a], start[b]) for a, b in zip(path, path[1:]))
        toggles = sum(bin(a ^ b).count("1") for a, b in zip(path, path[1:]))
        if rising == want_rising and toggles == want_address:
            break
    else:
        raise ValueError(f"no read sequence with {want_rising} rising bitlines in {tries} tries")
    cycles = [Cycle(read=first) for _ in range(repeats)] + [Cycle(read=address) for address in addresses]
    program = Program(cycles, start, bitlines=start[first], clka_running=False)
    program.extra = {"repeats": repeats, "randoms": randoms, "rising_bits": rising, "address_toggles": toggles}
    return program


def write_read_program(address, other, spare, word):
    """Write the critical word both ways and a second row between, reading each back with every bit changing.

    The second row is written in the cycle after the critical word with the complement, so the
    data pins change while the critical row's word line is still falling, and a write timer that
    reopens the data latches early writes the complement into the critical row. All three rows
    hang on one high predecode line. The spare row, which holds the word from the start, sets
    every read bitline against the last read.
    """
    inverse = word ^ 0xFFFF
    start = [0] * WORDS
    start[address], start[other], start[spare] = inverse, word, word
    cycles = [Cycle(write=(address, word)),
              Cycle(write=(other, inverse), read=address),
              Cycle(write=(address, inverse), read=other),
              Cycle(read=spare),
              Cycle(read=address)]
    return Program(cycles, start, bitlines=inverse)


def read_access_program(address, other, spare, write_edge_delay):
    """Read every bit of the critical word both ways in three cases: paired bitlines apart, together,
    and apart again with the write bitlines moving inside the read.

    Odd columns are mirrored, so the read bitlines of columns 2k and 2k+1 run side by side. The
    word is first read as 0x5555 and 0xAAAA, where each bitline moves against its pair, then as
    0xFFFF and 0x0000, where every bitline moves with it. Port A rewrites the word between its
    reads, and a read of the other word sets the bitlines for the second case.

    For the third case CLKB is moved to write_edge_delay behind CLKA, which stretches one CLKB
    cycle. The write bitlines follow DA when the data latches reopen after CLKA falls, so with
    that delay they move inside the read. Port A writes the other word with the last word read
    and then with the word being read, so each write bitline makes the same transition as the
    read bitline of its column, and moves against it on the complementary line beside it.
    """
    apart, together = 0x5555, 0xFFFF
    start = [0] * WORDS
    start[address], start[other], start[spare] = apart, together ^ 0xFFFF, apart ^ 0xFFFF
    cycles = [Cycle(read=address), Cycle(write=(address, apart ^ 0xFFFF)), Cycle(read=address),
              Cycle(write=(address, together), read=other), Cycle(read=address),
              Cycle(write=(address, together ^ 0xFFFF)), Cycle(read=address),
              Cycle(write=(address, apart), read=spare),
              Cycle(write=(other, apart ^ 0xFFFF), read=address),
              Cycle(write=(other, apart))]
    program = Program(cycles, start, bitlines=apart ^ 0xFFFF)
    program.clkb_later = {7: write_edge_delay}
    program.extra = {"cases": {8: "write_edge"}, "write_edge_delay_ns": write_edge_delay * 1e9}
    return program


def held_program(seed):
    """Random data held through sleep, with the read bitlines at its complement in row 0."""
    generator = random.Random(seed)
    start = [generator.getrandbits(BITS) for _ in range(WORDS)]
    return Program([], start, bitlines=start[0] ^ 0xFFFF, clka_running=False)


def wake_program(seed, release, first_read):
    """Sleep released just after a CLKB edge; every held word read back once READY is high.

    REB is raised one cycle before the first read, at the edge where READY is still low, so that
    a read requested before READY must be ignored. CLKA stays parked high throughout.
    """
    held = held_program(seed)
    cycles = [Cycle() for _ in range(first_read)] + [Cycle(read=address) for address in range(WORDS)]
    cycles[first_read - 1] = Cycle(read=0)
    program = Program(cycles, held.array, bitlines=held.array[0] ^ 0xFFFF, clka_running=False, clka_parked=1,
                      sleep_release=release)
    program.extra = {"release": release, "first_read": first_read}
    return program


def low_node_cards(program, prefix):
    """Hold the low storage node of every cell at 0 V through the operating point.

    This imposes the data at any rail voltage: the held node sits on a conducting pull-down, so
    holding it draws almost nothing, and ngspice keeps an .ic through gmin and source stepping,
    which it does not do for a .nodeset.
    """
    lines = []
    for row in range(WORDS):
        for column in range(BITS):
            low = "qb" if bit(program.array[row], column) else "q"
            lines.append(f".ic v({cell_node(prefix, row, column, low)})=0")
    return lines


BUILDERS = {
    "patterns": lambda case: {number: pattern_program(number) for number in case["patterns"]},
    "traffic": lambda case: {0: traffic_program(case["seed"], case["cycles"])},
    "read_energy": lambda case: {0: read_energy_program(case["seed"], case["repeats"], case["randoms"], case["tries"])},
    "write_read": lambda case: {0: write_read_program(case["address"], case["other"], case["spare"], case["word"])},
    "read_access": lambda case: {0: read_access_program(case["address"], case["other"], case["spare"],
                                                        case["write_edge_delay_ns"] * 1e-9)},
    "sleep": lambda case: {0: held_program(case["seed"])},
    "wake": lambda case: {0: wake_program(case["seed"], case["release"], case["first_read"])},
}


def write_bench(case_file, out_folder):
    """Write NAME.sp (sources and start cards) and NAME.json (expected reads) for one case file."""
    case = tomllib.loads(Path(case_file).read_text())
    name, kind = Path(case_file).stem, case["kind"]
    if kind not in BUILDERS:
        raise ValueError(f"{case_file}: unknown kind {kind!r}")
    programs = BUILDERS[kind](case)
    if "clkb_delay_ns" in case:
        for program in programs.values():
            program.clkb_delay = case["clkb_delay_ns"] * 1e-9
    lengths = {len(program.cycles) for program in programs.values()}
    if len(lengths) != 1:
        raise ValueError(f"{case_file}: the programs differ in length")
    pins = WRITE_PINS + READ_PINS

    lines = [f"* {name} stimulus, generated by issra/stimulus.py from tests/cases/{Path(case_file).name}"]
    cycles = lengths.pop()
    lines += [f".param cycles={cycles}"]
    if kind != "sleep":
        stops = {round(program.stop_time() * 1e13) for program in programs.values()}
        if len(stops) != 1:
            raise ValueError(f"{case_file}: the programs end at different times")
        lines += [f".param tstop={stops.pop() * 1e-4:.4f}n"]
    prefix = case.get("prefix", "xdut")
    if kind == "sleep":
        lines += low_node_cards(programs[0], prefix)
    elif kind == "wake":
        rbl = [line for line in start_cards(programs, prefix, "nodeset") if ".rbl" in line]
        lines += pwl_sources(programs, pins + ["SLEEP"]) + rbl + low_node_cards(programs[0], prefix)
    else:
        lines += pwl_sources(programs, pins) + start_cards(programs, prefix)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.sp").write_text("\n".join(lines) + "\n")
    expected = {str(key): {"reads": expected_reads(program), "array": program.array, "bitlines": program.bitlines,
                           "extra": program.extra}
                for key, program in programs.items()}
    (out / f"{name}.json").write_text(json.dumps({"case": case, "programs": expected}, indent=1))
    print(f"wrote {name}: {len(programs)} program(s), {sum(len(p['reads']) for p in expected.values())} reads")


def main():
    parser = argparse.ArgumentParser(description="write testbench stimulus")
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--out", default="build/stimulus")
    arguments = parser.parse_args()
    for case_file in arguments.cases:
        write_bench(case_file, arguments.out)


if __name__ == "__main__":
    main()

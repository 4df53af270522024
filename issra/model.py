# ISSRA read path and energy model
import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

BITS = 16
WORDS = 16
CELLS = BITS * WORDS
LOW_ADDRESS_BITS = (0, 1)
HIGH_ADDRESS_BITS = (2, 3)

# byte lanes of the write port: bit 0 of a mask is WEA0 (DA[7:0]), bit 1 WEA1 (DA[15:8])
BYTE_LANES = (0x00FF, 0xFF00)
WHOLE_WORD = 0b11

# threshold mismatch of sg13_lv devices, mV um
PELGROM_MV_UM = {"nmos": 3.9, "pmos": 2.2}

# times the pair coupling is charged, by how a bitline's pair moves against it
PAIR_SHARES = {"together": 0, "still": 1, "apart": 2}
APART = PAIR_SHARES["apart"]


class ModelError(ValueError):
    """A parameter set or an input file that the model cannot use."""


def _require(condition, message):
    if not condition:
        raise ModelError(message)


def _finite(name, value):
    _require(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value),
             f"{name} is {value!r}, not a finite number")
    return float(value)


# read access

def rc_delay_ns(resistance_kohm, capacitance_ff):
    """50% delay of a step into one RC section.

    t50 = ln 2 * R * C, with kohm times fF giving ps.
    """
    resistance_kohm = _finite("resistance_kohm", resistance_kohm)
    capacitance_ff = _finite("capacitance_ff", capacitance_ff)
    _require(resistance_kohm >= 0 and capacitance_ff >= 0, "a resistance or capacitance is negative")
    return math.log(2) * resistance_kohm * capacitance_ff * 1e-3


def vth_sigma_v(kind, width_um, length_um):
    """Threshold sigma of one device from its gate area.

    sigma_Vth = A_VT / sqrt(W * L), with A_VT of the device type.
    """
    _require(kind in PELGROM_MV_UM, f"device type {kind!r} is neither nmos nor pmos")
    width_um = _finite("width_um", width_um)
    length_um = _finite("length_um", length_um)
    _require(width_um > 0 and length_um > 0, f"a {kind} of {width_um} by {length_um} um has no area")
    return PELGROM_MV_UM[kind] * 1e-3 / math.sqrt(width_um * length_um)


@dataclass
class Device:
    """One transistor of the read path and the slope of the access time against its threshold."""

    name: str
    kind: str
    width_um: float
    length_um: float
    ns_per_v: float

    def __post_init__(self):
        self.ns_per_v = _finite(f"{self.name} ns_per_v", self.ns_per_v)
        self.sigma_v = vth_sigma_v(self.kind, self.width_um, self.length_um)

    @property
    def sigma_ns(self):
        """sigma_t = |dt/dVth| * sigma_Vth"""
        return abs(self.ns_per_v) * self.sigma_v


@dataclass
class Part:
    """A stage of the read path: its nominal delay, the devices whose thresholds move it, and its load if known.

    delay_ns is taken with every bitline moving the same way. A stage that drives a read bitline
    also carries pair_ff, the coupling to the bitline that runs beside it, which that case leaves
    uncharged.
    """

    name: str
    delay_ns: float
    devices: list = field(default_factory=list)
    load_ff: float = None
    pair_ff: float = None

    def __post_init__(self):
        self.delay_ns = _finite(f"{self.name} delay_ns", self.delay_ns)
        _require(self.delay_ns > 0, f"part {self.name} has a delay of {self.delay_ns} ns")
        if self.load_ff is not None:
            self.load_ff = _finite(f"{self.name} load_ff", self.load_ff)
            _require(self.load_ff > 0, f"part {self.name} has a load of {self.load_ff} fF")
        if self.pair_ff is not None:
            self.pair_ff = _finite(f"{self.name} pair_ff", self.pair_ff)
            _require(self.pair_ff >= 0, f"part {self.name} has a pair coupling of {self.pair_ff} fF")
            _require(self.load_ff is not None, f"part {self.name} has a pair coupling but no load")

    @classmethod
    def from_rc(cls, name, resistance_kohm, load_ff, devices=()):
        """A stage given as its driver's resistance into its load, t = ln 2 * R * C."""
        return cls(name, rc_delay_ns(resistance_kohm, load_ff), list(devices), load_ff)

    @property
    def drive_kohm(self):
        """R = t / (ln 2 * C), the resistance that gives the stage's delay into its load"""
        _require(self.load_ff is not None, f"part {self.name} has no load")
        return self.delay_ns / (math.log(2) * self.load_ff * 1e-3)

    @property
    def sigma_ns(self):
        """sigma_part = sqrt(sum over devices of sigma_t^2), the thresholds being independent"""
        return math.sqrt(sum(device.sigma_ns ** 2 for device in self.devices))

    def scale(self, pair_share):
        """(C_load + m C_pair) / C_load, with m the pair's share: 0 together, 1 beside a still line, 2 apart"""
        _require(pair_share in PAIR_SHARES.values(), f"a pair share of {pair_share!r} is not 0, 1 or 2")
        if self.pair_ff is None:
            return 1.0
        return (self.load_ff + pair_share * self.pair_ff) / self.load_ff

    def delay_at(self, pair_share):
        return self.delay_ns * self.scale(pair_share)

    def sigma_at(self, pair_share):
        """The drive sets the slope of each device as it sets the delay, so both scale with the load."""
        return self.sigma_ns * self.scale(pair_share)


@dataclass
class Distribution:
    mean_ns: float
    sigma_ns: float

    @property
    def four_sigma_ns(self):
        return self.mean_ns + 4 * self.sigma_ns


def access_distribution(parts, pair_share=APART):
    """Access time of one data edge as the sum of its parts, for one movement of the bitline's pair.

    t_access = sum t_part (C_load + m C_pair) / C_load, sigma_access = sqrt(sum sigma_part^2),
    each sigma scaled alike. The model is linear in each threshold, so the mean is the nominal sum.
    """
    _require(len(parts) > 0, "the read path has no parts")
    return Distribution(sum(part.delay_at(pair_share) for part in parts),
                        math.sqrt(sum(part.sigma_at(pair_share) ** 2 for part in parts)))


def read_access(rising_parts, falling_parts, pair_share=APART):
    """Both data edges and the worse of them, by mean + 4 sigma, by default with the pair moving apart.

    Returns (rising, falling, worst) distributions.
    """
    rising, falling = access_distribution(rising_parts, pair_share), access_distribution(falling_parts, pair_share)
    worst = rising if rising.four_sigma_ns >= falling.four_sigma_ns else falling
    return rising, falling, worst


def access_error_pct(model_ns, transistor_ns):
    """100 * |t_model - t_transistor| / t_transistor"""
    model_ns = _finite("model_ns", model_ns)
    transistor_ns = _finite("transistor_ns", transistor_ns)
    _require(transistor_ns > 0, f"the transistor access time is {transistor_ns} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# retention

def cell_failure_probability(mean_mv, sigma_mv):
    """Probability that one cell has no hold margin, for a Gaussian hold SNM.

    p = P(SNM < 0) = Phi(-mean / sigma) = erfc(mean / (sigma * sqrt 2)) / 2
    """
    mean_mv = _finite("mean_mv", mean_mv)
    sigma_mv = _finite("sigma_mv", sigma_mv)
    _require(sigma_mv > 0, f"the hold SNM sigma is {sigma_mv} mV")
    return 0.5 * math.erfc(mean_mv / (sigma_mv * math.sqrt(2)))


def array_failure_probability(cell_probability, cells=CELLS):
    """Probability that any of the cells fails.

    P = 1 - (1 - p)^N, computed as -expm1(N * log1p(-p)) so that a small p keeps its digits.
    """
    cell_probability = _finite("cell_probability", cell_probability)
    _require(0 <= cell_probability <= 1, f"{cell_probability} is not a probability")
    if cell_probability == 1:
        return 1.0
    return -math.expm1(cells * math.log1p(-cell_probability))


def hold_margins(path):
    """Hold SNM mean and sigma (mV) of every corner that a sign-off values.csv holds.

    The corner is read from the row's where column, since signoff sim runs every row at the
    corner it is given, whatever the row's name says.
    """
    path = Path(path)
    _require(path.is_file(), f"{path} does not exist: run the hold_snm bench first")
    try:
        with path.open(newline="") as table:
            rows = list(csv.DictReader(table))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    _require(rows and {"row", "where", "value"} <= set(rows[0]), f"{path} has no row, where and value columns")
    values = {}
    for row in rows:
        name = row["row"] or ""
        statistic = next((word for word in ("mean", "sigma") if name.startswith(f"hold_snm_{word}")), None)
        if statistic is None:
            continue
        corner = ((row["where"] or "").split(",")[0].split() or [""])[0]
        _require(corner, f"{path}: {name} names no corner")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ModelError(f"{path}: {name} holds {row['value']!r}, not a number") from None
        known = values.setdefault(corner, {})
        _require(known.get(statistic, value) == value, f"{path}: {corner} has two different hold SNM {statistic} values")
        known[statistic] = value
    margins = {corner: (pair["mean"], pair["sigma"]) for corner, pair in values.items() if len(pair) == 2}
    _require(margins, f"{path} holds no hold_snm mean and sigma rows of one corner")
    return margins


# energy

def rising_bits(before, after):
    return bin(~before & after & 0xFFFF).count("1")


def falling_bits(before, after):
    return bin(before & ~after & 0xFFFF).count("1")


def address_toggles(before, after, bits):
    return sum(((before ^ after) >> bit) & 1 for bit in bits)


def pair_charges(before, after, bits=BITS):
    """Times the coupling of each bitline pair (columns 2k and 2k+1) is charged from the supply.

    With d = RBL(2k) - RBL(2k+1) in units of VDD, the supply gives the pair's capacitance
    d1^2 - d1 d0 times C V^2: 2 when the pair moves apart, 1 when one line leaves the other's
    level, 0 when both move together or one returns to the other's level.
    """
    total = 0
    for pair in range(bits // 2):
        first, second = 2 * pair, 2 * pair + 1
        old = ((before >> first) & 1) - ((before >> second) & 1)
        new = ((after >> first) & 1) - ((after >> second) & 1)
        total += new * new - new * old
    return total


@dataclass
class ReadEnergy:
    """Read-port energy parameters from block simulations at one corner.

    fixed_dynamic_pj is what every read costs whatever its data and address (clock, latches,
    predecoder, word line), without leakage. A bitline that is never precharged moves only
    when its bit changes: a rising one costs rise_pj (RBL and QB charged from the supply),
    a falling one fall_pj (the buffer's inner node). The coupling of each bitline pair adds
    pair_pj each time the supply charges it (pair_charges). Each toggled address bit adds
    address_low_pj (AB0, AB1) or address_high_pj (AB2, AB3, which also swap a predecode line).
    """

    fixed_dynamic_pj: float
    rise_pj: float
    fall_pj: float
    pair_pj: float
    address_low_pj: float
    address_high_pj: float
    leakage_uw: float

    def __post_init__(self):
        for name in ("fixed_dynamic_pj", "rise_pj", "fall_pj", "pair_pj", "address_low_pj", "address_high_pj",
                     "leakage_uw"):
            setattr(self, name, _finite(name, getattr(self, name)))
        _require(self.fixed_dynamic_pj > 0 and self.rise_pj > 0, "a read costs no energy")

    def fixed_pj(self, period_ns):
        """E_fixed = E_dynamic + P_leak * T"""
        period_ns = _finite("period_ns", period_ns)
        _require(period_ns > 0, f"the period is {period_ns} ns")
        return self.fixed_dynamic_pj + self.leakage_uw * period_ns * 1e-3

    def word_pj(self, before, after, period_ns, address_before=0, address_after=0):
        """E_read = E_fixed + n_rise E_rise + n_fall E_fall + n_pair E_pair + n_low E_low + n_high E_high"""
        return (self.fixed_pj(period_ns) + rising_bits(before, after) * self.rise_pj
                + falling_bits(before, after) * self.fall_pj + pair_charges(before, after) * self.pair_pj
                + self.address_pj(address_before, address_after))

    def address_pj(self, before, after):
        return (address_toggles(before, after, LOW_ADDRESS_BITS) * self.address_low_pj
                + address_toggles(before, after, HIGH_ADDRESS_BITS) * self.address_high_pj)

    def toggle_pj(self, toggle_share, period_ns, bits=BITS):
        """Read energy against the share t of data bits that change from the last read.

        Half of the changes are rises on average, and on random data each pair's coupling is
        charged t times per read on average, so
        E(t) = E_fixed + bits * t * (E_rise + E_fall) / 2 + bits / 2 * t * E_pair, at a repeated address.
        """
        toggle_share = _finite("toggle_share", toggle_share)
        _require(0 <= toggle_share <= 1, f"a toggle share of {toggle_share} is not between 0 and 1")
        return (self.fixed_pj(period_ns) + bits * toggle_share * (self.rise_pj + self.fall_pj) / 2
                + bits // 2 * toggle_share * self.pair_pj)


@dataclass
class EnergyRead:
    """One simulated read: the word on the bitlines before and after, both addresses, and its energy."""

    before: int
    after: int
    address_before: int
    address_after: int
    energy_pj: float

    def counts(self):
        """[1, n_rise, n_fall, n_pair, n_low, n_high], the columns of the fit"""
        return [1, rising_bits(self.before, self.after), falling_bits(self.before, self.after),
                pair_charges(self.before, self.after),
                address_toggles(self.address_before, self.address_after, LOW_ADDRESS_BITS),
                address_toggles(self.address_before, self.address_after, HIGH_ADDRESS_BITS)]


def fit_read_energy(reads, leakage_uw, window_ns):
    """Read energy parameters fitted by least squares to reads with mixed transitions.

    Each read's energy, taken over window_ns, is E_fixed + n_rise E_rise + n_fall E_fall +
    n_pair E_pair + n_low E_low + n_high E_high, and the leakage over the window comes out of
    E_fixed. The reads must move every term independently. Returns the parameters and each
    read's model energy.
    """
    _require(len(reads) >= 6, f"{len(reads)} reads cannot fit six energy terms")
    rows = [read.counts() for read in reads]
    energies = [_finite("energy_pj", read.energy_pj) for read in reads]
    columns = list(zip(*rows))
    names = ["fixed", "rise", "fall", "pair", "address_low", "address_high"]
    for name, column in zip(names[1:], columns[1:]):
        _require(len(set(column)) > 1, f"the reads hold one {name} count only, so it cannot be fitted")
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows, float), numpy.array(energies), rcond=None)
    _require(rank == len(names), f"the reads fix only {rank} of the {len(names)} energy terms")
    fixed, rise, fall, pair, low, high = (float(value) for value in solution)
    leakage_uw = _finite("leakage_uw", leakage_uw)
    energy = ReadEnergy(fixed_dynamic_pj=fixed - leakage_uw * window_ns * 1e-3, rise_pj=rise, fall_pj=fall, pair_pj=pair,
                        address_low_pj=low, address_high_pj=high, leakage_uw=leakage_uw)
    fitted = [sum(count * value for count, value in zip(row, solution)) for row in rows]
    return energy, fitted


def lane_bits(mask):
    """The columns that a byte mask enables, as a 16-bit word."""
    _require(isinstance(mask, int) and not isinstance(mask, bool) and 0 <= mask <= WHOLE_WORD,
             f"{mask!r} is not a byte mask from 0 to 3")
    return sum(lanes for byte, lanes in enumerate(BYTE_LANES) if (mask >> byte) & 1)


def written_word(stored, word, mask=WHOLE_WORD):
    """What a row holds after a write: the enabled bytes from the word, the masked ones as they were."""
    lanes = lane_bits(mask)
    return (stored & ~lanes & 0xFFFF) | (word & lanes)


@dataclass
class WriteEnergy:
    """Write-port energy parameters from block simulations at one corner.

    Every CLKA cycle pays fixed_dynamic_pj, whatever the mask: clock, latches and the shared
    write timer. Each enabled byte raises its own word line into its 8 cells, near_byte_pj for
    DA[7:0] and far_byte_pj for DA[15:8], whose line also crosses the near byte. A byte written
    alone also charges the coupling between its row's two write word lines (lone_byte_pj),
    which two lines rising together leave uncharged. A byte enable that turns on from the last
    write adds enable_on_pj, and one that turns off enable_off_pj, which is larger because the
    byte's selected high predecode line then rises. The write
    drivers follow DA whatever the mask, so each data bit that differs from the last word on
    the bus swings WBL and WBLB (bus_pj). Each overturned cell of an enabled byte adds flip_pj,
    and each toggled address bit address_pj. The leakage is the write port's own, since the
    cells' is in the read model. A set without byte terms books the word lines in
    fixed_dynamic_pj, as for a port that always writes whole words.
    """

    fixed_dynamic_pj: float
    bus_pj: float
    flip_pj: float
    address_pj: float
    leakage_uw: float
    near_byte_pj: float = 0.0
    far_byte_pj: float = 0.0
    lone_byte_pj: float = 0.0
    enable_on_pj: float = 0.0
    enable_off_pj: float = 0.0

    def __post_init__(self):
        for name in ("fixed_dynamic_pj", "bus_pj", "flip_pj", "address_pj", "leakage_uw", "near_byte_pj",
                     "far_byte_pj", "lone_byte_pj", "enable_on_pj", "enable_off_pj"):
            setattr(self, name, _finite(name, getattr(self, name)))
        _require(self.fixed_dynamic_pj > 0, "a write costs no energy")

    def word_pj(self, bus_before, word, stored, period_ns, address_before=0, address_after=0, mask=WHOLE_WORD,
                mask_before=None):
        """E_write = E_fixed + P_leak T + sum over the terms of n_term E_term, with the counts of write_counts

        Without mask_before the enables are taken as unchanged from the last write.
        """
        counts = write_counts(bus_before, word, stored, address_before, address_after, mask, mask_before)
        return (self.leakage_uw * period_ns * 1e-3
                + sum(count * value for count, value in zip(counts, self.terms())))

    def terms(self):
        return [self.fixed_dynamic_pj, self.near_byte_pj, self.far_byte_pj, self.lone_byte_pj, self.bus_pj,
                self.flip_pj, self.address_pj, self.enable_on_pj, self.enable_off_pj]


WRITE_TERMS = ["fixed", "near_byte", "far_byte", "lone_byte", "bus", "flip", "address", "enable_on", "enable_off"]


def write_counts(bus_before, word, stored, address_before=0, address_after=0, mask=WHOLE_WORD, mask_before=None):
    """[1, n_near, n_far, n_lone, n_bus, n_flip, n_address, n_on, n_off] of one write, the columns of the write fit

    n_near and n_far are the mask's bits, n_lone is 1 when exactly one byte is written, n_flip
    counts the overturned cells of the enabled bytes only, and n_on and n_off the byte enables
    that turn on and off from mask_before.
    """
    lanes = lane_bits(mask)
    if mask_before is None:
        mask_before = mask
    lane_bits(mask_before)
    return [1, mask & 1, (mask >> 1) & 1, int(mask in (0b01, 0b10)), bin((bus_before ^ word) & 0xFFFF).count("1"),
            bin((stored ^ word) & lanes).count("1"), bin((address_before ^ address_after) & 0xF).count("1"),
            bin(mask & ~mask_before).count("1"), bin(mask_before & ~mask).count("1")]


@dataclass
class EnergyWrite:
    """One simulated write: the bus and the row before it, the word, both addresses, both masks and its energy."""

    bus_before: int
    word: int
    stored: int
    address_before: int
    address_after: int
    mask_before: int
    mask: int
    energy_pj: float

    def counts(self):
        return write_counts(self.bus_before, self.word, self.stored, self.address_before, self.address_after,
                            self.mask, self.mask_before)


def fit_write_energy(writes, leakage_uw, window_ns):
    """Write energy parameters fitted by least squares to writes of mixed masks, data and addresses.

    Each write's energy, taken over window_ns, is E_fixed plus every term of write_counts times
    its energy, and the leakage over the window comes out of E_fixed. Returns the parameters
    and each write's model energy.
    """
    _require(len(writes) >= len(WRITE_TERMS), f"{len(writes)} writes cannot fit {len(WRITE_TERMS)} energy terms")
    rows = [write.counts() for write in writes]
    energies = [_finite("energy_pj", write.energy_pj) for write in writes]
    for name, column in zip(WRITE_TERMS[1:], list(zip(*rows))[1:]):
        _require(len(set(column)) > 1, f"the writes hold one {name} count only, so it cannot be fitted")
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows, float), numpy.array(energies), rcond=None)
    _require(rank == len(WRITE_TERMS), f"the writes fix only {rank} of the {len(WRITE_TERMS)} energy terms")
    fixed, near, far, lone, bus, flip, address, enable_on, enable_off = (float(value) for value in solution)
    leakage_uw = _finite("leakage_uw", leakage_uw)
    energy = WriteEnergy(fixed_dynamic_pj=fixed - leakage_uw * window_ns * 1e-3, near_byte_pj=near, far_byte_pj=far,
                         lone_byte_pj=lone, bus_pj=bus, flip_pj=flip, address_pj=address, leakage_uw=leakage_uw,
                         enable_on_pj=enable_on, enable_off_pj=enable_off)
    fitted = [sum(count * value for count, value in zip(row, solution)) for row in rows]
    return energy, fitted


def bench_sequence_energy(read, reads, first_bitlines, period_ns):
    """Model energy of each read of a sequence, booked as the read_energy bench books it.

    reads is a list of (address, word). The bench books each cycle from one CLKB rise to the
    next, and the address of a read changes in the cycle before it, so the energy of an
    address change goes to the read before.
    """
    _require(len(reads) >= 2, "the sequence holds fewer than two reads")
    energies, bitlines = [], first_bitlines
    for index, (address, word) in enumerate(reads):
        energy = read.word_pj(bitlines, word, period_ns)
        if index + 1 < len(reads):
            energy += read.address_pj(address, reads[index + 1][0])
        energies.append(energy)
        bitlines = word
    return energies


def ratio_figures(energies, repeats):
    """fixed = mean of repeated reads 1 .. repeats-1, random = mean of the rest, and their ratio"""
    same, random = energies[1:repeats], energies[repeats:]
    _require(len(same) >= 2 and len(random) >= 2, "too few reads to compare")
    fixed, mixed = sum(same) / len(same), sum(random) / len(random)
    return {"fixed_pj": fixed, "random_pj": mixed, "ratio_pct": 100 * fixed / mixed}


# workload replay

def packet(preamble_word, preamble_words, payload):
    """A packet: the preamble word repeated, then the payload words."""
    _require(preamble_words >= 0, "a preamble cannot be negative")
    words = [preamble_word] * preamble_words + list(payload)
    for word in words:
        _require(isinstance(word, int) and 0 <= word <= 0xFFFF, f"{word!r} is not a 16-bit word")
    return words


@dataclass
class Replay:
    read_pj: list
    write_pj: list
    access_ns: list

    @property
    def word_pj(self):
        return [read + write for read, write in zip(self.read_pj, self.write_pj)]

    @property
    def total_pj(self):
        return sum(self.read_pj) + sum(self.write_pj)


def word_access_ns(before, after, rising_ns, falling_ns):
    """Access of a read: the slower edge among the bits that change, 0 when QB holds still"""
    times = [rising_ns] * (rising_bits(before, after) > 0) + [falling_ns] * (falling_bits(before, after) > 0)
    return max(times, default=0.0)


def replay(words, read, period_ns, write=None, timing=(0.0, 0.0), start_address=0, addresses=None,
           bitlines=0, array=None, masks=None):
    """Replay a packet word by word through the macro.

    Port A writes word k to address (start + k) mod 16 with byte mask k (both bytes unless
    masks lists them), and port B reads the row back from there, unless addresses lists the
    read addresses. A masked byte keeps what the row held. Each read costs E_read of its
    bitline and address changes, and each write E_write of its bytes, enable, bus and cell
    changes (nothing without write parameters), the first write's enables counting as
    unchanged. timing gives the access of a rising and a falling bit (ns).
    """
    count = len(words)
    if addresses is None:
        addresses = [(start_address + index) % WORDS for index in range(count)]
    _require(len(addresses) == count, "there is not one address for every word")
    if masks is None:
        masks = [WHOLE_WORD] * count
    _require(len(masks) == count, "there is not one byte mask for every word")
    memory = list(array) if array is not None else [0] * WORDS
    _require(len(memory) == WORDS, "the array does not hold 16 words")
    read_pj, write_pj, access_ns = [], [], []
    bus, last_address, last_mask = 0, addresses[0] if addresses else 0, masks[0] if masks else WHOLE_WORD
    for word, address, mask in zip(words, addresses, masks):
        stored = memory[address]
        memory[address] = written_word(stored, word, mask)
        if write is None:
            write_pj.append(0.0)
        else:
            write_pj.append(write.word_pj(bus, word, stored, period_ns, last_address, address, mask, last_mask))
            bus = word
        read_pj.append(read.word_pj(bitlines, memory[address], period_ns, last_address, address))
        access_ns.append(word_access_ns(bitlines, memory[address], *timing))
        bitlines, last_address, last_mask = memory[address], address, mask
    return Replay(read_pj, write_pj, access_ns)


# parameter sets

@dataclass
class Parameters:
    """Every model parameter of one corner, as the model bench found it."""

    corner: str
    rising: list
    falling: list
    read: ReadEnergy
    write: WriteEnergy

    def access(self, pair_share=APART):
        return read_access(self.rising, self.falling, pair_share)


def _part_record(part):
    return {"name": part.name, "delay_ns": part.delay_ns, "load_ff": part.load_ff, "pair_ff": part.pair_ff,
            "devices": [{"name": device.name, "kind": device.kind, "width_um": device.width_um,
                         "length_um": device.length_um, "ns_per_v": device.ns_per_v} for device in part.devices]}


def save_parameters(path, parameters):
    record = {"corner": parameters.corner,
              "access": {"rise": [_part_record(part) for part in parameters.rising],
                         "fall": [_part_record(part) for part in parameters.falling]},
              "read_energy": vars(parameters.read), "write_energy": vars(parameters.write)}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_parameters(path):
    """A parameter set written by the model bench; a missing, garbled or partial file is a ModelError."""
    path = Path(path)
    _require(path.is_file(), f"{path} does not exist: run the model bench first")
    try:
        record = json.loads(path.read_text())
        parts = {edge: [Part(part["name"], part["delay_ns"], [Device(**device) for device in part["devices"]], part["load_ff"],
                             part["pair_ff"])
                        for part in record["access"][edge]] for edge in ("rise", "fall")}
        return Parameters(str(record["corner"]), parts["rise"], parts["fall"],
                          ReadEnergy(**record["read_energy"]), WriteEnergy(**record["write_energy"]))
    except ModelError:
        raise
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{path} is not a model parameter set: {error!r}") from None


# command line

def retention_report(values_path, cells=CELLS):
    lines = []
    for corner, (mean_mv, sigma_mv) in sorted(hold_margins(values_path).items()):
        cell = cell_failure_probability(mean_mv, sigma_mv)
        lines.append((corner, mean_mv, sigma_mv, cell, array_failure_probability(cell, cells)))
    return lines


def _probability(value):
    return f"{value:.3g}" if value > 0 else "less than 1e-300"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="retention failure probability from the hold SNM spread")
    parser.add_argument("values", nargs="?", default="build/signoff/issra/spec/values.csv",
                        help="spec/values.csv of a sign-off run that holds the hold_snm rows")
    parser.add_argument("--cells", type=int, default=CELLS)
    options = parser.parse_args(arguments)
    print(f"reading hold SNM rows from {options.values}", flush=True)
    try:
        report = retention_report(options.values, options.cells)
    except ModelError as error:
        sys.exit(f"retention: {error}")
    for corner, mean_mv, sigma_mv, cell, array in report:
        print(f"{corner}: hold SNM {mean_mv:.1f} mV mean, {sigma_mv:.2f} mV sigma, "
              f"one cell fails with {_probability(cell)}, any of {options.cells} cells with {_probability(array)}")


if __name__ == "__main__":
    main()

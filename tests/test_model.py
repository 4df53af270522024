# Tests of the read path and energy model
import json
import math
import time
from pathlib import Path

import pytest

from issra import model, model_bench

CASES = Path(__file__).parent / "cases"


def read_energy(leakage_uw=1.0):
    return model.ReadEnergy(fixed_dynamic_pj=0.1, rise_pj=0.05, fall_pj=0.01, pair_pj=0.007, address_low_pj=0.004,
                            address_high_pj=0.03, leakage_uw=leakage_uw)


def write_energy():
    return model.WriteEnergy(fixed_dynamic_pj=0.09, bus_pj=0.03, flip_pj=0.01, address_pj=0.006, leakage_uw=0.0)


def byte_write_energy(leakage_uw=0.0):
    return model.WriteEnergy(fixed_dynamic_pj=0.09, bus_pj=0.03, flip_pj=0.01, address_pj=0.006, leakage_uw=leakage_uw,
                             near_byte_pj=0.02, far_byte_pj=0.035, lone_byte_pj=0.005, enable_on_pj=0.004,
                             enable_off_pj=0.025)


def two_parts():
    """1.0 ns on a 0.15 x 0.13 um NMOS at 0.5 ns/V, 0.5 ns on a 0.3 x 0.13 um PMOS at -1 ns/V."""
    first = model.Part("decoder", 1.0, [model.Device("n", "nmos", 0.15, 0.13, 0.5)])
    second = model.Part("buffer", 0.5, [model.Device("p", "pmos", 0.3, 0.13, -1.0)])
    return [first, second]


# read access

def test_rc_part_delay_is_ln2_rc():
    print("a 10 kohm, 100 fF section reaches 50% after ln 2 RC")
    assert model.rc_delay_ns(10, 100) == pytest.approx(0.6931, abs=1e-4)
    assert 1 - math.exp(-model.rc_delay_ns(3.3, 47) / (3.3 * 47e-3)) == pytest.approx(0.5, abs=1e-12)
    part = model.Part.from_rc("bitline", 20, 17.7)
    assert part.delay_ns == pytest.approx(0.2454, abs=1e-4)
    assert part.drive_kohm == pytest.approx(20, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.Part("clock", 0.1).drive_kohm


def test_threshold_sigma_from_gate_area():
    print("3.9 mV um over a 0.15 x 0.13 um NMOS is 27.9 mV, 2.2 mV um over a 0.3 x 0.13 um PMOS 11.1 mV")
    assert model.vth_sigma_v("nmos", 0.15, 0.13) == pytest.approx(27.93e-3, rel=1e-3)
    assert model.vth_sigma_v("pmos", 0.3, 0.13) == pytest.approx(11.14e-3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.vth_sigma_v("nokit", 0.15, 0.13)
    with pytest.raises(model.ModelError):
        model.vth_sigma_v("nmos", 0.0, 0.13)


def test_access_distribution_adds_parts_and_variances():
    print("two parts: means add, sigmas add in quadrature whatever the slope's sign")
    spread = model.access_distribution(two_parts())
    first, second = 0.5 * 27.932e-3, 1.0 * 11.140e-3
    assert spread.mean_ns == pytest.approx(1.5, abs=1e-12)
    assert spread.sigma_ns == pytest.approx(math.hypot(first, second), rel=1e-3)
    assert spread.four_sigma_ns == pytest.approx(1.5 + 4 * math.hypot(first, second), rel=1e-4)


def test_worst_edge_in_both_orders():
    print("the worse edge is taken by mean + 4 sigma, rising or falling")
    slow = two_parts()
    fast = [model.Part("decoder", 1.2, [])]
    for rising, falling, expected in ((slow, fast, 1.5), (fast, slow, 1.5)):
        worst = model.read_access(rising, falling)[2]
        assert worst.mean_ns == pytest.approx(expected)
    wide = [model.Part("decoder", 1.45, [model.Device("n", "nmos", 0.15, 0.13, 4.0)])]
    assert model.read_access(slow, wide)[2].mean_ns == pytest.approx(1.45)
    assert model.read_access(wide, slow)[2].mean_ns == pytest.approx(1.45)


def bitline_parts():
    """0.6 ns into 20 fF with 5 fF to the pair, after 0.4 ns of decoder."""
    return [model.Part("decoder", 0.4), model.Part("bitline", 0.6, [model.Device("n", "nmos", 0.3, 0.13, 2.0)], 20.0, 5.0)]


def test_pair_coupling_scales_the_bitline():
    print("the pair's 5 fF counts twice apart, once beside a still line and not at all together")
    for share, bitline in ((0, 0.6), (1, 0.75), (2, 0.9)):
        spread = model.access_distribution(bitline_parts(), share)
        assert spread.mean_ns == pytest.approx(0.4 + bitline)
        assert spread.sigma_ns == pytest.approx(2.0 * model.vth_sigma_v("nmos", 0.3, 0.13) * bitline / 0.6)
    assert model.access_distribution(bitline_parts()).mean_ns == pytest.approx(1.3)
    with pytest.raises(model.ModelError):
        model.access_distribution(bitline_parts(), 3)
    with pytest.raises(model.ModelError):
        model.Part("bitline", 0.6, [], None, 5.0)
    with pytest.raises(model.ModelError):
        model.Part("bitline", 0.6, [], 20.0, -1.0)


def test_access_error():
    assert model.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.access_error_pct(1.0, 0.0)


def test_part_needs_a_positive_delay():
    with pytest.raises(model.ModelError):
        model.Part("clock", -0.1)
    with pytest.raises(model.ModelError):
        model.Part("clock", float("nan"))


# retention

def test_retention_probability_at_four_sigma():
    print("a margin of 4 sigma leaves 3.17e-5 per cell and 8.08e-3 for 256 cells")
    cell = model.cell_failure_probability(200.0, 50.0)
    assert cell == pytest.approx(3.167e-5, rel=1e-3)
    assert model.array_failure_probability(cell) == pytest.approx(8.075e-3, rel=1e-3)
    assert model.array_failure_probability(cell, cells=1) == pytest.approx(cell, rel=1e-9)
    assert model.cell_failure_probability(0.0, 50.0) == pytest.approx(0.5)
    assert model.cell_failure_probability(-200.0, 50.0) == pytest.approx(1 - 3.167e-5, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.cell_failure_probability(200.0, 0.0)


def test_hold_margins_from_values_table():
    print("rows are grouped by the corner in their where column, and a corner needs both statistics")
    margins = model.hold_margins(CASES / "model_hold_snm.csv")
    assert margins == {"slow": (200.0, 50.0), "fast": (150.0, 50.0)}
    report = dict((corner, array) for corner, *_, array in model.retention_report(CASES / "model_hold_snm.csv"))
    assert report["slow"] == pytest.approx(8.075e-3, rel=1e-3)
    assert report["fast"] == pytest.approx(-math.expm1(256 * math.log1p(-model.cell_failure_probability(150, 50))))


@pytest.mark.parametrize("name", ["model_hold_snm_garbled.csv", "model_hold_snm_conflict.csv", "no_such_values.csv",
                                  "model_garbled.json"])
def test_hold_margins_refuse_bad_tables(name):
    with pytest.raises(model.ModelError):
        model.hold_margins(CASES / name)


def test_retention_command_fails_without_table(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        model.main([str(tmp_path / "values.csv")])
    assert stopped.value.code != 0
    model.main([str(CASES / "model_hold_snm.csv")])
    assert "any of 256 cells with 0.00808" in capsys.readouterr().out


# energy

def test_toggle_rate_ends():
    print("no toggles cost the fixed energy, all 16 cost 8 rises, 8 falls and 8 pair charges more")
    energy = read_energy()
    fixed = 0.1 + 1.0 * 50e-3
    assert energy.toggle_pj(0.0, 50) == pytest.approx(fixed)
    assert energy.toggle_pj(1.0, 50) == pytest.approx(fixed + 8 * 0.05 + 8 * 0.01 + 8 * 0.007)
    assert energy.toggle_pj(0.25, 50) == pytest.approx(fixed + 2 * 0.06 + 2 * 0.007)
    with pytest.raises(model.ModelError):
        energy.toggle_pj(1.5, 50)


def test_pair_charges():
    print("pairs apart charge their coupling twice, a line leaving its still pair once, pairs together never")
    assert model.pair_charges(0x5555, 0xAAAA) == 16
    assert model.pair_charges(0xAAAA, 0x5555) == 16
    assert model.pair_charges(0x0000, 0xFFFF) == 0
    assert model.pair_charges(0xFFFF, 0x0000) == 0
    assert model.pair_charges(0x0000, 0x0001) == 1
    assert model.pair_charges(0x0003, 0x0002) == 1
    assert model.pair_charges(0x0002, 0x0003) == 0
    assert model.pair_charges(0x0001, 0x0000) == 0
    assert model.pair_charges(0x4000, 0x8000) == 2
    assert model.pair_charges(0x1234, 0x1234) == 0


def test_word_energy_counts_rises_falls_pairs_and_address_bits():
    energy = read_energy(leakage_uw=0.0)
    assert energy.word_pj(0x0000, 0xFFFF, 50) == pytest.approx(0.1 + 16 * 0.05)
    assert energy.word_pj(0xFFFF, 0x0000, 50) == pytest.approx(0.1 + 16 * 0.01)
    assert energy.word_pj(0x5555, 0xAAAA, 50) == pytest.approx(0.1 + 8 * 0.05 + 8 * 0.01 + 16 * 0.007)
    assert energy.word_pj(0x00FF, 0x0F0F, 50) == pytest.approx(0.1 + 4 * 0.05 + 4 * 0.01)
    assert energy.word_pj(0x0001, 0x0006, 50) == pytest.approx(0.1 + 2 * 0.05 + 0.01 + 3 * 0.007)
    assert energy.word_pj(0x1234, 0x1234, 50, 0, 15) == pytest.approx(0.1 + 2 * 0.004 + 2 * 0.03)
    assert energy.word_pj(0x1234, 0x1234, 50, 4, 1) == pytest.approx(0.1 + 1 * 0.004 + 1 * 0.03)


def test_write_energy_counts_bus_and_flips():
    write = write_energy()
    assert write.word_pj(0x0000, 0x0000, 0x0000, 50) == pytest.approx(0.09)
    assert write.word_pj(0x0000, 0x000F, 0x0000, 50) == pytest.approx(0.09 + 4 * 0.03 + 4 * 0.01)
    assert write.word_pj(0x000F, 0x000F, 0x00FF, 50, 1, 2) == pytest.approx(0.09 + 4 * 0.01 + 2 * 0.006)


def test_byte_lanes_and_merged_words():
    print("bit 0 of a mask writes DA[7:0], bit 1 DA[15:8], and a masked byte keeps the row's old bits")
    assert [model.lane_bits(mask) for mask in range(4)] == [0x0000, 0x00FF, 0xFF00, 0xFFFF]
    assert model.written_word(0x1234, 0xABCD, 0b00) == 0x1234
    assert model.written_word(0x1234, 0xABCD, 0b01) == 0x12CD
    assert model.written_word(0x1234, 0xABCD, 0b10) == 0xAB34
    assert model.written_word(0x1234, 0xABCD) == 0xABCD
    for mask in (4, -1, 1.0, True):
        with pytest.raises(model.ModelError):
            model.lane_bits(mask)


def test_masked_write_costs_fixed_leakage_and_bus_only():
    print("mask 0 raises no word line and flips no cell, yet the drivers still follow DA")
    write = byte_write_energy(leakage_uw=2.0)
    fixed = 0.09 + 2.0 * 50e-3
    assert write.word_pj(0x0000, 0xFFFF, 0x0000, 50, mask=0) == pytest.approx(fixed + 16 * 0.03)
    assert write.word_pj(0x1234, 0x1234, 0xFFFF, 50, mask=0) == pytest.approx(fixed)
    assert write.word_pj(0x0000, 0x0000, 0x0000, 50, 3, 12, mask=0) == pytest.approx(fixed + 4 * 0.006)


def test_byte_write_pays_its_own_line_and_flips():
    print("each enabled byte adds its word line, a lone byte the coupling of its row's lines, and only its cells flip")
    write = byte_write_energy()
    lone = 0.005
    assert write.word_pj(0x00AB, 0x12AB, 0x00AB, 50, mask=0b01) == pytest.approx(0.09 + 0.02 + lone + 2 * 0.03)
    assert write.word_pj(0x12AB, 0x12AB, 0x00AB, 50, mask=0b10) == pytest.approx(0.09 + 0.035 + lone + 2 * 0.01)
    assert write.word_pj(0x0000, 0x00FF, 0x0000, 50, mask=0b10) == pytest.approx(0.09 + 0.035 + lone + 8 * 0.03)
    assert write.word_pj(0x0000, 0x00FF, 0x0000, 50, mask=0b01) == pytest.approx(0.09 + 0.02 + lone + 8 * 0.04)
    assert write.word_pj(0x0000, 0xFFFF, 0x0000, 50) == pytest.approx(0.09 + 0.055 + 16 * 0.04)
    assert model.write_counts(0x0000, 0xF00F, 0x0000, 1, 2, 0b01) == [1, 1, 0, 1, 8, 4, 2, 0, 0]


def test_enables_that_change_cost_their_own_terms():
    print("an enable turning on adds enable_on, one turning off enable_off, and held enables nothing")
    write = byte_write_energy()
    assert write.word_pj(0, 0, 0, 50, mask=0, mask_before=3) == pytest.approx(0.09 + 2 * 0.025)
    assert write.word_pj(0, 0, 0, 50, mask=1, mask_before=0) == pytest.approx(0.09 + 0.02 + 0.005 + 0.004)
    assert write.word_pj(0, 0, 0, 50, mask=2, mask_before=1) == pytest.approx(0.09 + 0.035 + 0.005 + 0.004 + 0.025)
    assert write.word_pj(0, 0, 0, 50, mask=3, mask_before=3) == pytest.approx(0.09 + 0.055)
    assert model.write_counts(0, 0, 0, mask=2, mask_before=3) == [1, 0, 1, 1, 0, 0, 0, 0, 1]
    with pytest.raises(model.ModelError):
        model.write_counts(0, 0, 0, mask=2, mask_before=7)


def test_whole_word_write_without_byte_terms_is_unchanged():
    write = write_energy()
    assert write.near_byte_pj == write.far_byte_pj == 0.0
    for mask in range(4):
        assert write.word_pj(0x0000, 0x0000, 0x0000, 50, mask=mask) == pytest.approx(0.09)


def fit_writes(energy, window_ns=20.0):
    """Writes of the write deck's kind, on column 15 of rows 15 and 14, each costing what the parameters say."""
    rows, bus, address, mask_before, writes = {15: 0x8000, 14: 0x0000}, 0x8000, 15, 3, []
    for row, bit, mask in model_bench.WRITES[1:]:
        word = bit << 15
        write = model.EnergyWrite(bus, word, rows[row], address, row, mask_before, mask, 0.0)
        write.energy_pj = energy.word_pj(bus, word, rows[row], window_ns, address, row, mask, mask_before)
        writes.append(write)
        rows[row], bus, address, mask_before = model.written_word(rows[row], word, mask), word, row, mask
    return writes


def test_write_fit_recovers_known_parameters():
    print("a fit to writes made from known parameters gives them back, near and far bytes and enables apart")
    known = byte_write_energy(leakage_uw=1.5)
    fitted, values = model.fit_write_energy(fit_writes(known), 1.5, 20.0)
    for name in ("fixed_dynamic_pj", "near_byte_pj", "far_byte_pj", "lone_byte_pj", "bus_pj", "flip_pj", "address_pj",
                 "enable_on_pj", "enable_off_pj"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), abs=1e-9)
    assert values == pytest.approx([write.energy_pj for write in fit_writes(known)])
    masked = fit_writes(known)[12]
    assert (masked.mask_before, masked.mask, masked.counts()) == (2, 1, [1, 1, 0, 1, 1, 0, 0, 1, 1])


def test_write_fit_refuses_whole_words_only():
    writes = [write for write in fit_writes(byte_write_energy()) if write.mask == 3] * 2
    with pytest.raises(model.ModelError, match="near_byte"):
        model.fit_write_energy(writes, 0.0, 20.0)
    with pytest.raises(model.ModelError):
        model.fit_write_energy(fit_writes(byte_write_energy())[:7], 0.0, 20.0)


def test_bench_sequence_books_address_changes_one_read_early():
    energy = read_energy(leakage_uw=0.0)
    reads = [(3, 0x0000)] * 3 + [(0, 0xFFFF), (3, 0x0000)]
    energies = model.bench_sequence_energy(energy, reads, 0x0000, 50)
    assert energies[:2] == pytest.approx([0.1, 0.1])
    assert energies[2] == pytest.approx(0.1 + 2 * 0.004)
    assert energies[3] == pytest.approx(0.1 + 16 * 0.05 + 2 * 0.004)
    assert energies[4] == pytest.approx(0.1 + 16 * 0.01)
    figures = model.ratio_figures(energies, 3)
    assert figures["fixed_pj"] == pytest.approx(0.104)
    assert figures["random_pj"] == pytest.approx((0.908 + 0.26) / 2)
    assert figures["ratio_pct"] == pytest.approx(100 * 0.104 / 0.584)


def fit_reads(energy, window_ns=20.0):
    """Reads of a mixed sequence, each costing what the given parameters say."""
    words = [0x4000, 0x7FFF, 0x7FFF, 0x4000, 0x5555, 0x6AAA, 0x4D0D, 0x4A1F, 0x4D0D, 0x7263, 0x65AC, 0x5555, 0xAAAA]
    addresses = [0, 1, 1, 0, 2, 3, 13, 14, 13, 5, 9, 2, 15]
    reads = []
    for index in range(1, len(words)):
        read = model.EnergyRead(words[index - 1], words[index], addresses[index - 1], addresses[index], 0.0)
        read.energy_pj = energy.word_pj(read.before, read.after, window_ns, read.address_before, read.address_after)
        reads.append(read)
    return reads


def test_energy_fit_recovers_known_parameters():
    print("a fit to reads made from known parameters gives them back, leakage taken out of the fixed part")
    known = read_energy(leakage_uw=2.0)
    fitted, values = model.fit_read_energy(fit_reads(known), 2.0, 20.0)
    for name in ("fixed_dynamic_pj", "rise_pj", "fall_pj", "pair_pj", "address_low_pj", "address_high_pj"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), abs=1e-9)
    assert values == pytest.approx([read.energy_pj for read in fit_reads(known)])

    # a pair term booked to the rising bitlines would leave an error, so the fit must move it back
    reads = fit_reads(known)
    reads[-1].energy_pj += 0.05
    assert model.fit_read_energy(reads, 2.0, 20.0)[0].pair_pj != pytest.approx(known.pair_pj, abs=1e-4)


def test_energy_fit_refuses_too_few_or_uniform_reads():
    reads = fit_reads(read_energy())
    with pytest.raises(model.ModelError):
        model.fit_read_energy(reads[:5], 0.0, 20.0)
    together = [model.EnergyRead(0x0000, 0xFFFF, 0, 1, 1.0), model.EnergyRead(0xFFFF, 0x0000, 1, 2, 0.3)] * 4
    with pytest.raises(model.ModelError, match="pair"):
        model.fit_read_energy(together, 0.0, 20.0)
    reads[3].energy_pj = float("nan")
    with pytest.raises(model.ModelError):
        model.fit_read_energy(reads, 0.0, 20.0)


# replay

def test_preamble_costs_fixed_energy_per_repeated_word():
    print("a repeated preamble read at one address costs only the fixed energy")
    energy = read_energy()
    words = model.packet(0x5A5A, 8, [0x1234, 0xFFFF])
    result = model.replay(words, energy, 50, addresses=[6] * len(words), bitlines=0x5A5A)
    assert result.read_pj[:8] == pytest.approx([energy.fixed_pj(50)] * 8)
    assert result.read_pj[8] == pytest.approx(energy.word_pj(0x5A5A, 0x1234, 50))
    assert result.access_ns[:8] == [0.0] * 8

    # read through successive addresses, a repeated word adds only its address bits
    result = model.replay(words, energy, 50, bitlines=0x5A5A)
    for index in range(1, 8):
        extra = energy.address_pj(index - 1, index)
        assert result.read_pj[index] == pytest.approx(energy.fixed_pj(50) + extra)


def test_replay_writes_and_timing():
    words = model.packet(0xFFFF, 2, [0x0000])
    result = model.replay(words, read_energy(leakage_uw=0.0), 50, write=write_energy(), timing=(1.3, 1.2),
                          addresses=[0, 0, 0])
    assert result.write_pj == pytest.approx([0.09 + 16 * 0.04, 0.09, 0.09 + 16 * 0.04])
    assert result.access_ns == [1.3, 0.0, 1.2]
    assert result.total_pj == pytest.approx(sum(result.read_pj) + sum(result.write_pj))


def test_replay_merges_masked_bytes():
    print("a byte-0 write over a word that differs in byte 1 only flips nothing, and the read sees the old byte 1")
    write = byte_write_energy()
    result = model.replay([0x12AB, 0x34AB, 0x5678], read_energy(leakage_uw=0.0), 50, write=write,
                          addresses=[0, 0, 0], masks=[3, 1, 2], array=[0x12AB] + [0] * 15, bitlines=0x12AB)
    assert result.write_pj[0] == pytest.approx(0.09 + 0.055 + 7 * 0.03)
    assert result.write_pj[1] == pytest.approx(0.09 + 0.02 + 0.005 + 3 * 0.03 + 0.025)
    assert result.write_pj[2] == pytest.approx(0.09 + 0.035 + 0.005 + 8 * 0.03 + 2 * 0.01 + 0.004 + 0.025)
    assert result.read_pj[:2] == pytest.approx([0.1, 0.1])
    assert result.access_ns[:2] == [0.0, 0.0]
    assert result.read_pj[2] == pytest.approx(read_energy(leakage_uw=0.0).word_pj(0x12AB, 0x56AB, 50))
    with pytest.raises(model.ModelError):
        model.replay([0x1234, 0x5678], read_energy(), 50, masks=[3])


def test_long_packet_replays_quickly():
    print("2,000 words must replay in well under a second")
    payload = [(index * 40503) & 0xFFFF for index in range(1936)]
    words = model.packet(0xAAAA, 64, payload)
    started = time.perf_counter()
    result = model.replay(words, read_energy(), 50, write=write_energy())
    assert time.perf_counter() - started < 1.0
    assert len(result.word_pj) == 2000
    assert result.total_pj > 2000 * read_energy().fixed_pj(50)


def test_packet_refuses_wide_words():
    with pytest.raises(model.ModelError):
        model.packet(0x10000, 4, [])


# parameter sets

def test_parameters_round_trip(tmp_path):
    parameters = model.Parameters("typ", two_parts(), [model.Part("clock", 1.2)], read_energy(), write_energy())
    model.save_parameters(tmp_path / "model.json", parameters)
    loaded = model.load_parameters(tmp_path / "model.json")
    assert loaded.access()[2].four_sigma_ns == pytest.approx(parameters.access()[2].four_sigma_ns)
    assert loaded.read.toggle_pj(1.0, 50) == pytest.approx(parameters.read.toggle_pj(1.0, 50))
    paired = model.Parameters("typ", bitline_parts(), bitline_parts(), read_energy(), write_energy())
    model.save_parameters(tmp_path / "paired.json", paired)
    loaded = model.load_parameters(tmp_path / "paired.json")
    assert loaded.access()[2].mean_ns == pytest.approx(1.3)
    assert loaded.access(0)[2].mean_ns == pytest.approx(1.0)
    bytes_apart = model.Parameters("typ", two_parts(), two_parts(), read_energy(), byte_write_energy())
    model.save_parameters(tmp_path / "bytes.json", bytes_apart)
    loaded = model.load_parameters(tmp_path / "bytes.json")
    assert (loaded.write.near_byte_pj, loaded.write.far_byte_pj) == (0.02, 0.035)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.load_parameters(tmp_path / "model.json")
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "model_garbled.json")
    parameters = model.Parameters("typ", two_parts(), two_parts(), read_energy(), write_energy())
    model.save_parameters(tmp_path / "model.json", parameters)
    record = json.loads((tmp_path / "model.json").read_text())
    del record["read_energy"]["pair_pj"]
    (tmp_path / "partial.json").write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "partial.json")
    record = json.loads((tmp_path / "model.json").read_text())
    record["access"]["rise"][0]["devices"][0]["ns_per_v"] = "fast"
    (tmp_path / "text.json").write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "text.json")


# netlist reading of the model bench

def test_bench_reads_devices_and_roles():
    text = (CASES / "model_cells.spice").read_text()
    bitcell = model_bench.transistors(model_bench.subcircuit(text, "issra_bitcell"))
    roles = model_bench.cell_roles(bitcell)
    assert {name: device.name for name, device in roles.items()} == {"read_p": "X3", "pass_p": "X4", "read_n": "X8",
                                                                       "pass_n": "X9"}
    assert (roles["read_n"].width_um, roles["pass_n"].width_um, roles["pass_p"].kind) == (0.25, 0.35, "pmos")
    decoder = model_bench.renamed_copy(model_bench.subcircuit(text, "issra_read_decoder"), "model_read_decoder")
    assert decoder[0].startswith(".subckt model_read_decoder ")
    devices = model_bench.transistors(decoder)
    assert sorted(devices) == ["XMCK1P", "XMPCN_3"]
    assert devices["XMPCN_3"].width_um == pytest.approx(0.4)
    assert model_bench.size_um("600n") == pytest.approx(0.6)


def test_bench_refuses_broken_netlists():
    text = (CASES / "model_cells.spice").read_text()
    with pytest.raises(SystemExit):
        model_bench.subcircuit(text, "issra_read_buffer")
    with pytest.raises(SystemExit):
        model_bench.subcircuit(text, "issra_array")
    with pytest.raises(SystemExit):
        model_bench.cell_roles(model_bench.transistors(model_bench.subcircuit(text, "issra_read_decoder")))


def test_bench_reads_the_pair_capacitance():
    print("the two capacitors between RBL14 and RBL15 add, the one to RBL13 does not")
    text = (CASES / "model_array_pair.spice").read_text()
    assert model_bench.pair_capacitance_ff(text) == pytest.approx(4.72809 + 0.25)
    with pytest.raises(SystemExit):
        model_bench.pair_capacitance_ff(text, 13, 12)
    with pytest.raises(SystemExit):
        model_bench.pair_capacitance_ff((CASES / "model_cells.spice").read_text())
    assert model_bench.size_ff("4.72809e-15") == pytest.approx(4.72809)
    assert model_bench.size_ff("0.5p") == pytest.approx(500)
    with pytest.raises(SystemExit):
        model_bench.size_ff("big")


def test_bench_takes_reads_from_the_column_deck():
    column = {f"word{read}": word for read, word in enumerate([0x4000, 0x7FFF] + [0x7FFF] * 13)}
    column.update({f"address{read}": address for read, address in enumerate([0, 1] + [1] * 13)})
    column.update({f"energy{read}": 100.0 + read for read in range(15)})
    reads = model_bench.energy_reads(column)
    assert len(reads) == 14
    assert (reads[0].before, reads[0].after, reads[0].address_after) == (0x4000, 0x7FFF, 1)
    assert reads[0].energy_pj == pytest.approx(0.101)
    assert reads[0].counts() == [1, 14, 0, 0, 1, 0]
    column["word3"] = 1.5
    with pytest.raises(SystemExit):
        model_bench.energy_reads(column)
    del column["word3"]
    with pytest.raises(KeyError):
        model_bench.energy_reads(column)


def test_bench_lists_shifts_for_the_path_deck():
    text = (CASES / "model_cells.spice").read_text()
    decoder = model_bench.transistors(model_bench.renamed_copy(model_bench.subcircuit(text, "issra_read_decoder"), "copy"))
    shifts = [model_bench.Shift("clock", "XMCK1P", "xdec.xmck1p", decoder["XMCK1P"]),
              model_bench.Shift("decoder", "XMPCN_3", "xdec.xmpcn_3", decoder["XMPCN_3"], ("rise",))]
    lines = model_bench.shifts_include(shifts).splitlines()
    assert lines[0] == "set shift_runs = ( 0 1 )"
    assert lines[1] == "set shift_count = 2"
    assert lines[2] == "set shift_targets = ( @n.xdec.xmck1p.nsg13_lv_pmos[delvto] @n.xdec.xmpcn_3.nsg13_lv_nmos[delvto] )"
    assert lines[3] == "set shift_run = ( 0 1 )"
    assert lines[4] == f"set shift_volts = ( {2.2e-3 / (0.3 * 0.13) ** 0.5:.5f} {3.9e-3 / (0.4 * 0.13) ** 0.5:.5f} )"


def write_deck_values(energy, supply=1.2, cells_uw=0.5):
    """What the write deck would print if its writes cost what the parameters say."""
    values = {"leak_decoder_vddp": energy.leakage_uw / 2 / supply * 1e-6, "leak_decoder_vdd": 0.0,
              "leak_drivers_vddp": energy.leakage_uw / 2 / supply * 1e-6, "leak_cells_vdda": cells_uw / supply * 1e-6}
    rows = {15: 0x8000, 14: 0x0000}
    address, bus, mask_before = 15, 0x8000, 3
    for index, (row, bit, mask) in enumerate(model_bench.WRITES):
        word = bit << 15
        if index:
            booked = energy.word_pj(bus, word, rows[row], model_bench.WINDOW_NS, address, row, mask, mask_before)
            booked += cells_uw * model_bench.WINDOW_NS * 1e-3
            values[f"charge{index}"] = -booked / (supply * 1e12)
        rows[row] = model.written_word(rows[row], word, mask)
        values[f"stored{index}"] = supply * (rows[row] >> 15)
        address, bus, mask_before = row, word, mask
    return values


def test_bench_fits_the_write_deck():
    print("the write deck's charges give back the byte, enable, bus, flip and address terms, less the cells' leakage")
    known = byte_write_energy(leakage_uw=3.0)
    values = write_deck_values(known)
    assert sorted(values) == sorted(model_bench.WRITE_NAMES)
    energy, writes, fitted = model_bench.write_energy(values, 1.2)
    for name in ("fixed_dynamic_pj", "near_byte_pj", "far_byte_pj", "lone_byte_pj", "bus_pj", "flip_pj", "address_pj",
                 "enable_on_pj", "enable_off_pj", "leakage_uw"):
        assert getattr(energy, name) == pytest.approx(getattr(known, name), abs=1e-9)
    assert fitted == pytest.approx([write.energy_pj for write in writes])
    masks = [write.mask for write in writes]
    assert masks.count(0) == 2 and masks.count(1) == 3 and masks.count(2) == 3

    # the far cell of row 15 must keep its zero while DA15 toggles with the far byte masked
    assert values["stored13"] == 0.0
    values["stored13"] = 1.2
    with pytest.raises(SystemExit, match=r"\[13\]"):
        model_bench.write_energy(values, 1.2)


def test_bench_lumps_both_write_word_lines():
    print("the coupling of a row's two write word lines comes out of both, and the far line carries the real cells")
    values = {f"c_{line}_ff": 10.0 for line in model_bench.LOAD_LINES}
    values.update({f"c_cell_{line}_ff": 1.0 for line in model_bench.CELL_LINES})
    values.update({"c_vdda_ff": 1000.0, "c_wwl_near_ff": 13.0, "c_wwl_far_ff": 21.0, "c_wwl_pair_ff": 2.0})
    loads = model_bench.lumped_loads(values)
    assert (loads["wwl_near_ground"], loads["wwl_far_ground"], loads["wwl_far_shared"]) == (11.0, 19.0, 18.0)
    assert loads["wwl_pair"] == 2.0
    assert ".param c_wwl_far_shared=18.0000f" in model_bench.loads_include(loads)
    values["c_wwl_pair_ff"] = 13.5
    with pytest.raises(SystemExit, match="wwl_near_ground"):
        model_bench.lumped_loads(values)

# Bench measurements on waves with known answers
import numpy as np
import pytest

from issra import readback, stimulus

SUPPLY = 1.2


def write_waves(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def two_reads(tmp_path, delays, words=(0x0000, 0xFFFF)):
    """CLKB edges at the read times, every QB following after its own delay."""
    reads = [{"cycle": number, "address": number, "word": word, "clkb_rise": stimulus.clkb_rise(number),
              "sample": stimulus.sample_time(number)} for number, word in enumerate(words)]
    time = np.linspace(0, stimulus.clkb_rise(len(words)) + 2e-9, 20001)
    columns = {"time": time}
    clock = np.zeros_like(time)
    for read in reads:
        clock += (time >= read["clkb_rise"]) & (time < read["clkb_rise"] + stimulus.HIGH)
    columns["v(clkb)"] = SUPPLY * clock
    for index in range(readback.BITS):
        level = np.full_like(time, SUPPLY * stimulus.bit(words[0], index))
        for before, after in zip(reads, reads[1:]):
            edge = after["clkb_rise"] + delays[index]
            rising = bool(stimulus.bit(after["word"], index))
            if rising != bool(stimulus.bit(before["word"], index)):
                level = np.where(time >= edge, SUPPLY * rising, level)
        columns[f"v(qb{index})"] = level
    columns["i(vdd)"] = np.full_like(time, -1e-6)
    path = tmp_path / "waves.txt"
    write_waves(path, columns)
    return path, reads


def test_access_picks_the_slowest_bit_in_both_orders(tmp_path):
    print("access time: bit 3 slowest, then bit 12 slowest")
    for slow_bit in (3, 12):
        delays = [1e-9] * readback.BITS
        delays[slow_bit] = 2.5e-9
        path, reads = two_reads(tmp_path, delays)
        times = readback.access_times(readback.load_waves(path), reads, SUPPLY)
        worst = max(times, key=lambda access: access.seconds)
        assert not any(access.late for access in times)
        assert worst.bit == slow_bit
        assert worst.seconds == pytest.approx(2.5e-9, abs=5e-11)


def test_access_tells_rising_from_falling(tmp_path):
    print("access time: rising and falling reads")
    path, reads = two_reads(tmp_path, [1e-9] * readback.BITS, words=(0x0000, 0xFFFF, 0x0000))
    times = readback.access_times(readback.load_waves(path), reads, SUPPLY)
    assert {access.rising for access in times} == {True, False}
    assert len(times) == 32
    assert {access.pair for access in times} == {"together"}


def test_a_read_that_never_lands_takes_the_whole_window(tmp_path):
    print("access time: bit 7 never changes")
    delays = [1e-9] * readback.BITS
    delays[7] = 1.0
    path, reads = two_reads(tmp_path, delays)
    times = readback.access_times(readback.load_waves(path), reads, SUPPLY)
    late = [access for access in times if access.late]
    assert [access.bit for access in late] == [7]
    assert late[0].seconds == pytest.approx(reads[1]["sample"] - reads[1]["clkb_rise"], abs=5e-11)


def test_paired_bitlines_apart_and_together(tmp_path):
    print("access time: 0x5555 after 0xAAAA moves every pair apart; the start word times the first read")
    delays = [1e-9] * readback.BITS
    delays[4] = 2e-9
    path, reads = two_reads(tmp_path, delays, words=(0xAAAA, 0x5555, 0xFFFF))
    times = readback.access_times(readback.load_waves(path), reads[1:], SUPPLY, start=0xAAAA)
    apart = [access for access in times if access.pair == "apart"]
    still = [access for access in times if access.pair == "still"]
    assert len(apart) == 16 and len(still) == 8
    assert max(apart, key=lambda access: access.seconds).bit == 4
    assert readback.pair_motion(0x0000, 0x0003, 0) == "together"
    assert readback.pair_motion(0x0001, 0x0002, 1) == "apart"
    assert readback.pair_motion(0x0000, 0x0004, 2) == "still"


def test_read_check_counts_every_wrong_bit(tmp_path):
    print("read check: a word that differs in two bits")
    path, reads = two_reads(tmp_path, [1e-9] * readback.BITS)
    waves = readback.load_waves(path)
    assert readback.check_reads(waves, reads, SUPPLY)[0] == 32
    reads[1]["word"] ^= 0x0101
    assert readback.check_reads(waves, reads, SUPPLY)[0] == 30


def test_read_check_of_byte_masked_writes(tmp_path):
    print("read check: pattern 4 read back right, then as if both bytes had been written")
    expected = [read["word"] for read in stimulus.expected_reads(stimulus.pattern_program(4))]
    path, reads = two_reads(tmp_path, [1e-9] * readback.BITS, words=tuple(expected))
    waves = readback.load_waves(path)
    assert readback.check_reads(waves, reads, SUPPLY)[0] == 256
    for address, read in enumerate(reads):
        read["word"] = stimulus.PATTERNS[4](address)
    assert readback.check_reads(waves, reads, SUPPLY)[0] == 128


def test_energy_of_a_known_current(tmp_path):
    print("energy: 1 uA for 50 ns at 1.2 V is 60 fJ")
    path, _ = two_reads(tmp_path, [1e-9] * readback.BITS)
    waves = readback.load_waves(path)
    assert readback.energy(waves, SUPPLY, 10e-9, 60e-9) == pytest.approx(60e-15, rel=1e-6)


def test_read_energy_ratio_in_both_orders():
    print("read energy: cheap repeated reads against costly random ones")
    time = np.linspace(0, 2e-6, 40001)
    reads = [{"clkb_rise": stimulus.clkb_rise(number)} for number in range(24)]
    current = np.where(time < stimulus.clkb_rise(12), -1e-6, -4e-6)
    figures = readback.read_energy_figures({"time": time, "i(vdd)": current}, reads,
                                           {"repeats": 12, "rising_bits": 45}, SUPPLY)
    assert figures["ratio_pct"] == pytest.approx(25.0, rel=1e-3)
    assert figures["fixed_pj"] == pytest.approx(0.06, rel=1e-3)
    assert figures["per_rise_pj"] == pytest.approx(12 * 0.18 / 45, rel=1e-3)
    swapped = readback.read_energy_figures({"time": time, "i(vdd)": -5e-6 - current}, reads,
                                           {"repeats": 12, "rising_bits": 45}, SUPPLY)
    assert swapped["ratio_pct"] == pytest.approx(400.0, rel=1e-3)


def test_missing_and_garbled_waves_fail(tmp_path):
    print("waves: missing file, bad number, short row")
    with pytest.raises(ValueError):
        readback.load_waves(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(qb0)\n0 0\n1e-9 oops\n2e-9 1\n")
    with pytest.raises(ValueError):
        readback.load_waves(bad)
    bad.write_text("time v(qb0)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(ValueError):
        readback.load_waves(bad)


def test_report_needs_its_program(tmp_path):
    print("report: a program that the stimulus does not hold")
    expected = {"case": {"kind": "patterns"}, "programs": {"1": {"reads": []}}}
    with pytest.raises(ValueError):
        readback.report(expected, tmp_path, 5, SUPPLY)


def write_edge_waves(tmp_path, wblb_delay, rbl_delay):
    """Two reads, the second a write_edge read, with WBLB14 falling and RBL14 rising after its CLKB edge."""
    path, reads = two_reads(tmp_path, [1e-9] * readback.BITS, words=(0xAAAA, 0x5555))
    reads[1]["case"] = "write_edge"
    waves = readback.load_waves(path)
    time, edge = waves["time"], reads[1]["clkb_rise"]
    waves["v(xdut.wblb14)"] = np.where(time >= edge + wblb_delay, 0.0, SUPPLY)
    waves["v(xdut.rbl14)"] = np.where(time >= edge + rbl_delay, SUPPLY, 0.0)
    return waves, reads


def test_write_edge_timing_in_both_orders(tmp_path):
    print("write edge: WBLB14 before RBL14, then after it, both inside the read")
    for wblb_delay, rbl_delay in ((1.2e-9, 2.0e-9), (2.4e-9, 1.6e-9)):
        waves, reads = write_edge_waves(tmp_path, wblb_delay, rbl_delay)
        figures = readback.write_edge_timing(waves, reads, SUPPLY)
        assert figures["write_edge_wblb_ns"] == pytest.approx(wblb_delay * 1e9, abs=0.01)
        assert figures["write_edge_rbl_ns"] == pytest.approx(rbl_delay * 1e9, abs=0.01)


def test_write_edge_outside_the_read_fails(tmp_path):
    print("write edge: a WBLB edge after the sampling time, and a missing WBLB wave")
    waves, reads = write_edge_waves(tmp_path, 60e-9, 2e-9)
    with pytest.raises(ValueError):
        readback.write_edge_timing(waves, reads, SUPPLY)
    waves, reads = write_edge_waves(tmp_path, 1e-9, 2e-9)
    del waves["v(xdut.wblb14)"]
    with pytest.raises(ValueError):
        readback.write_edge_timing(waves, reads, SUPPLY)
    reads[1].pop("case")
    assert readback.write_edge_timing(waves, reads, SUPPLY) == {}


def test_write_edge_reads_are_their_own_case(tmp_path):
    print("access: a write_edge read is timed apart from the apart and together cases")
    delays = [1e-9] * readback.BITS
    delays[6] = 2.2e-9
    path, reads = two_reads(tmp_path, delays, words=(0xAAAA, 0x5555, 0xAAAA))
    reads[2]["case"] = "write_edge"
    times = readback.access_times(readback.load_waves(path), reads, SUPPLY)
    edge = [access for access in times if access.case == "write_edge"]
    assert len(edge) == 16 and {access.pair for access in edge} == {"apart"}
    assert readback.worst_ns(times, lambda access: access.case == "write_edge") == pytest.approx(2.2, abs=0.01)


def test_write_edge_with_a_read_that_never_lands(tmp_path):
    print("write edge: an RBL that never rises takes the whole window, as a late bit does")
    waves, reads = write_edge_waves(tmp_path, 1.5e-9, 1.0)
    figures = readback.write_edge_timing(waves, reads, SUPPLY)
    assert figures["write_edge_wblb_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["write_edge_rbl_ns"] == pytest.approx((reads[1]["sample"] - reads[1]["clkb_rise"]) * 1e9, abs=0.01)

# Bench stimulus
import json
import random

import pytest

from issra import stimulus


def test_patterns_write_every_word_and_read_it_back():
    print("patterns: 16 writes, 16 reads, every bit flipped from the start")
    for number in (1, 2, 3):
        program = stimulus.pattern_program(number)
        reads = stimulus.expected_reads(program)
        assert [read["address"] for read in reads] == list(range(16))
        assert [read["word"] for read in reads] == [stimulus.PATTERNS[number](address) for address in range(16)]
        assert all(start ^ read["word"] == 0xFFFF for start, read in zip(program.array, reads))


def test_byte_masked_pattern_keeps_the_masked_byte():
    print("pattern 4: byte 0 written at even addresses, byte 1 at odd ones, the other byte read back old")
    program = stimulus.pattern_program(4)
    reads = stimulus.expected_reads(program)
    assert [read["address"] for read in reads] == list(range(16))
    assert reads[2]["word"] == 0xDD22 and reads[3]["word"] == 0x33CC
    for address, read in enumerate(reads):
        new = 0x00FF if address % 2 == 0 else 0xFF00
        assert read["word"] & new == address * 0x1111 & new
        assert read["word"] & ~new & 0xFFFF == program.array[address] & ~new & 0xFFFF
    for cycle in program.cycles[:16]:
        address, word, mask = cycle.write
        assert mask == (1 if address % 2 == 0 else 2)
        assert word ^ program.array[address] == 0xFFFF
    assert program.bitlines == reads[0]["word"] ^ 0xFFFF


def test_masked_writes_change_only_their_bytes():
    print("masks: 01 writes DA[7:0], 10 writes DA[15:8], 11 both, 00 nothing, none given both")
    Cycle = stimulus.Cycle
    cycles = [Cycle(write=(5, 0x1234, 1)), Cycle(read=5), Cycle(write=(5, 0xABCD, 2)), Cycle(read=5),
              Cycle(write=(5, 0x0F0F, 0)), Cycle(read=5), Cycle(write=(5, 0x5678, 3)), Cycle(read=5),
              Cycle(write=(5, 0x9999)), Cycle(read=5)]
    program = stimulus.Program(cycles, [0xFFFF] * 16, bitlines=0)
    words = [read["word"] for read in stimulus.expected_reads(program)]
    assert words == [0xFF34, 0xAB34, 0xAB34, 0x5678, 0x9999]
    with pytest.raises(ValueError):
        stimulus.expected_reads(stimulus.Program([Cycle(write=(5, 0x1234, 4))], [0] * 16, bitlines=0))


def test_write_enables_follow_the_mask():
    print("pins: WEA0 and WEA1 follow each write's mask and fall in idle cycles, address and data hold")
    Cycle = stimulus.Cycle
    cycles = [Cycle(write=(5, 0x1234, 1)), Cycle(read=5), Cycle(write=(6, 0xABCD, 2)), Cycle(read=6),
              Cycle(write=(7, 0x0F0F, 0)), Cycle(write=(8, 0x5678))]
    levels = stimulus.port_levels(stimulus.Program(cycles, [0] * 16, bitlines=0))
    assert "WEA" not in levels

    def by_cycle(pin):
        return [level for _, level in levels[pin][::2]]

    assert by_cycle("WEA0") == [1, 0, 0, 0, 0, 1, 0]
    assert by_cycle("WEA1") == [0, 0, 1, 0, 0, 1, 0]
    assert by_cycle("AA1") == [0, 0, 1, 1, 1, 0, 0]
    assert by_cycle("DA12") == [1, 1, 0, 0, 0, 1, 1]
    assert [time for time, _ in levels["WEA0"]] == [time for time, _ in levels["DA0"]]


def test_whole_word_patterns_raise_both_enables():
    print("pins: patterns 1 to 3 raise WEA0 and WEA1 together on all 16 writes")
    for number in (1, 2, 3):
        levels = stimulus.port_levels(stimulus.pattern_program(number))
        for pin in ("WEA0", "WEA1"):
            assert [level for _, level in levels[pin][::2]] == [1] * 16 + [0, 0]


def test_checkerboard_and_its_inverse():
    print("patterns: checkerboard alternates, inverse is its complement, address-in-data repeats the address")
    assert stimulus.PATTERNS[1](0) == 0xAAAA and stimulus.PATTERNS[1](1) == 0x5555
    assert stimulus.PATTERNS[2](0) == 0x5555
    assert stimulus.PATTERNS[3](0xB) == 0xBBBB


def test_traffic_never_reads_the_word_it_writes():
    print("traffic: 32 cycles, no same-word access in one cycle, reads see the enabled bytes of earlier writes")
    program = stimulus.traffic_program(20261223, 32)
    assert all(cycle.write[0] != cycle.read for cycle in program.cycles)
    reads = stimulus.expected_reads(program)
    memory = list(program.array)
    for number, cycle in enumerate(program.cycles):
        assert reads[number]["word"] == memory[cycle.read]
        address, word, mask = cycle.write
        enabled = (0x00FF if mask & 1 else 0) | (0xFF00 if mask & 2 else 0)
        memory[address] = memory[address] & ~enabled & 0xFFFF | word & enabled


def test_traffic_draws_every_mask():
    print("traffic: the 32 writes hold all four byte masks")
    program = stimulus.traffic_program(20261223, 32)
    masks = [cycle.write[2] for cycle in program.cycles]
    counts = {mask: masks.count(mask) for mask in range(4)}
    print(f"traffic: cycles by mask {counts}")
    assert all(counts[mask] > 0 for mask in range(4)) and sum(counts.values()) == 32


def test_traffic_keeps_the_whole_word_addresses_and_data():
    print("traffic: the masks are drawn last, so addresses, data and start state match the whole-word draw")
    program = stimulus.traffic_program(20261223, 32)
    generator = random.Random(20261223)
    assert program.array == [generator.getrandbits(16) for _ in range(16)]
    for cycle in program.cycles:
        write = generator.randrange(16)
        read = generator.choice([address for address in range(16) if address != write])
        assert (cycle.write[0], cycle.read, cycle.write[1]) == (write, read, generator.getrandbits(16))
    assert program.bitlines == generator.getrandbits(16)


def test_a_collision_is_refused():
    print("traffic: a read of the word written in the same cycle")
    program = stimulus.Program([stimulus.Cycle(write=(3, 1), read=3)], [0] * 16, bitlines=0)
    with pytest.raises(ValueError):
        stimulus.expected_reads(program)


def test_read_energy_sequence_has_the_expected_toggles():
    print("read energy: 45 rising bitlines and 24 address toggles in 12 random reads, ending on the start")
    program = stimulus.read_energy_program(7, 12, 12, 200000)
    addresses = [cycle.read for cycle in program.cycles]
    assert len(set(addresses[:12])) == 1 and addresses[-1] == addresses[0]
    path = addresses[11:]
    assert sum(stimulus.rising_bits(program.array[a], program.array[b]) for a, b in zip(path, path[1:])) == 45
    assert sum(bin(a ^ b).count("1") for a, b in zip(path, path[1:])) == 24


def test_read_energy_search_is_bounded():
    print("read energy: a search with too few tries fails")
    with pytest.raises(ValueError):
        stimulus.read_energy_program(7, 12, 12, 1)


def test_inputs_launch_just_after_the_rising_edge():
    print("timing: the next value leaves 0.5 ns after the rising edge of the cycle before it")
    levels = stimulus.input_levels([0, 1, 0], stimulus.clka_rise)
    changes = [time for time, _ in levels[1:]][::2]
    assert changes[0] == pytest.approx(stimulus.clka_rise(0) + 0.5e-9)
    assert changes[1] == pytest.approx(stimulus.clka_rise(1) + 0.5e-9)
    assert levels[2] == (pytest.approx(changes[0] + stimulus.EDGE), 1)
    assert stimulus.clka_rise(1) < changes[1] < stimulus.clka_rise(1) + stimulus.HIGH


def test_programs_selected_by_pattern_share_time_points():
    print("sources: three patterns in one deck")
    programs = {number: stimulus.pattern_program(number) for number in (1, 2, 3)}
    line = next(line for line in stimulus.pwl_sources(programs, ["DA0"]))
    assert "pattern==" in line
    with pytest.raises(ValueError):
        stimulus.pwl_sources({1: programs[1], 2: stimulus.traffic_program(1, 5)}, ["CLKA"])


def test_case_file_errors(tmp_path):
    print("case files: unknown kind")
    case = tmp_path / "bad.toml"
    case.write_text('kind = "nokind"\n')
    with pytest.raises(ValueError):
        stimulus.write_bench(case, tmp_path)


def test_wake_ignores_the_read_before_ready(tmp_path):
    print("wake: the read requested before READY is not expected back")
    case = tmp_path / "wake.toml"
    case.write_text('kind = "wake"\nseed = 12\nrelease = 0\nfirst_read = 4\n')
    stimulus.write_bench(case, tmp_path)
    expected = json.loads((tmp_path / "wake.json").read_text())
    reads = expected["programs"]["0"]["reads"]
    assert [read["cycle"] for read in reads] == list(range(4, 20))
    assert "vsleep" in (tmp_path / "wake.sp").read_text()


def test_stop_time_follows_the_last_read(tmp_path, monkeypatch):
    print("stimulus: the run stops 3.5 ns after the last read is sampled, whatever the clock offset")
    assert stimulus.stop_time(17) == pytest.approx(885e-9)
    assert stimulus.stop_time(17, 0.0) == pytest.approx(872.5e-9)
    monkeypatch.setattr(stimulus, "CLKB_DELAY", 30e-9)
    assert stimulus.stop_time(17) == pytest.approx(902.5e-9)
    program = stimulus.pattern_program(1)
    last = stimulus.expected_reads(program)[-1]
    assert program.stop_time() == pytest.approx(902.5e-9) and program.stop_time() > last["sample"]


def test_clocks_in_phase(tmp_path):
    print("stimulus: clkb_delay_ns = 0 puts CLKB on CLKA, reads sampled 1 ns before the next edge")
    case = tmp_path / "patterns.toml"
    case.write_text('kind = "patterns"\npatterns = [1]\nclkb_delay_ns = 0\n')
    stimulus.write_bench(case, tmp_path)
    lines = (tmp_path / "patterns.sp").read_text().splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sources["vclka"].split("pwl(")[1] == sources["vclkb"].split("pwl(")[1]
    assert ".param tstop=872.5000n" in lines
    reads = json.loads((tmp_path / "patterns.json").read_text())["programs"]["1"]["reads"]
    assert reads[0]["clkb_rise"] == pytest.approx(stimulus.clka_rise(1))
    assert reads[0]["sample"] == pytest.approx(stimulus.clka_rise(2) - 1e-9)


def test_clkb_moved_later_stretches_one_cycle():
    print("stimulus: CLKB moved from 12.5 to 24.5 ns behind CLKA at cycle 2 stretches that cycle, never shortens one")
    program = stimulus.Program([stimulus.Cycle(read=0)] * 4, [0] * 16, bitlines=0)
    program.clkb_later = {2: 24.5e-9}
    rises = [program.clkb_rise(cycle) for cycle in range(5)]
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == pytest.approx([50e-9, 62e-9, 50e-9, 50e-9])
    assert program.sample_time(1) == pytest.approx(rises[2] - 1e-9)
    program.clkb_later = {2: 5e-9}
    with pytest.raises(ValueError):
        program.clkb_rise(3)


def test_mismatch_program_races_the_write_timer():
    print("mismatch: critical word both ways, a second row with the complement right after it, four reads that flip every bit")
    program = stimulus.write_read_program(15, 14, 13, 0x5A5A)
    writes = [cycle.write for cycle in program.cycles if cycle.write]
    assert writes == [(15, 0x5A5A), (14, 0xA5A5), (15, 0xA5A5)]
    assert all(address >> 2 == 3 for address, _ in writes)
    reads = stimulus.expected_reads(program)
    assert [(read["address"], read["word"]) for read in reads] == [(15, 0x5A5A), (14, 0xA5A5), (13, 0x5A5A), (15, 0xA5A5)]
    words = [program.bitlines] + [read["word"] for read in reads]
    assert all(before ^ after == 0xFFFF for before, after in zip(words, words[1:]))
    assert program.array[15] ^ 0x5A5A == 0xFFFF and program.array[14] ^ 0xA5A5 == 0xFFFF
    assert program.cycles[1].read == 15 and program.cycles[1].write[1] ^ program.cycles[0].write[1] == 0xFFFF


def test_read_access_cases():
    print("read access: apart, together, then apart again with CLKB moved so that the write bitlines move inside the read")
    program = stimulus.read_access_program(15, 0, 1, 25.5e-9)
    reads = stimulus.expected_reads(program)
    critical = [read for read in reads if read["address"] == 15]
    assert [read["word"] for read in critical] == [0x5555, 0xAAAA, 0xFFFF, 0x0000, 0x5555]
    edge = [read for read in reads if read.get("case") == "write_edge"]
    assert len(edge) == 1 and edge[0]["address"] == 15 and edge[0]["cycle"] == 8
    assert edge[0]["clkb_rise"] - stimulus.clka_rise(8) == pytest.approx(25.5e-9)
    before = reads[reads.index(edge[0]) - 1]["word"]
    assert before ^ edge[0]["word"] == 0xFFFF and before & 0x5555 == 0
    # DA holds the last word read through the read's cycle and the word being read from the next one
    levels = stimulus.port_levels(program)
    data = [sum(level << bit for bit, level in enumerate(
        [levels[f"DA{bit}"][2 * cycle][1] for bit in range(16)])) for cycle in range(len(program.cycles) + 1)]
    assert data[8] == before and data[9] == edge[0]["word"]
    assert all(reads[index]["clkb_rise"] - stimulus.clka_rise(reads[index]["cycle"]) == pytest.approx(12.5e-9)
               for index in range(5))


def test_written_stimulus_sets_the_stop_time(tmp_path):
    print("stimulus: the generated file carries .param tstop for the deck")
    case = tmp_path / "patterns.toml"
    case.write_text('kind = "patterns"\npatterns = [1]\n')
    stimulus.write_bench(case, tmp_path)
    text = (tmp_path / "patterns.sp").read_text()
    assert ".param tstop=885.0000n" in text


def test_four_patterns_share_one_deck(tmp_path):
    print("stimulus: patterns 1 to 4 in one file, with WEA0 and WEA1 picked by pattern")
    case = tmp_path / "patterns.toml"
    case.write_text('kind = "patterns"\npatterns = [1, 2, 3, 4]\n')
    stimulus.write_bench(case, tmp_path)
    lines = (tmp_path / "patterns.sp").read_text().splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert "vwea" not in sources
    assert sources["vwea0"].startswith("vwea0 wea0_drive 0 pwl(0.0000n {vdd} ")
    assert sources["vwea1"].startswith("vwea1 wea1_drive 0 pwl(0.0000n {vdd*((pattern==1)+(pattern==2)+(pattern==3))} ")
    expected = json.loads((tmp_path / "patterns.json").read_text())
    assert sorted(expected["programs"]) == ["1", "2", "3", "4"]
    reads = expected["programs"]["4"]["reads"]
    assert len(reads) == 16 and reads[2]["word"] == 0xDD22
    assert [read["word"] for read in expected["programs"]["3"]["reads"]] == [address * 0x1111 for address in range(16)]

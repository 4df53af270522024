# Port setup and hold search
import pytest

from issra import port_timing as timing


def test_boundary_finds_a_step_within_its_resolution():
    edge = 1.37
    found = timing.boundary(lambda x: x >= edge, -4.0, 4.0, 7)
    assert edge <= found <= edge + 8.0 / 2 ** 7


def test_boundary_finds_a_negative_step():
    found = timing.boundary(lambda x: x >= -0.8, -4.0, 4.0, 7)
    assert -0.8 <= found <= -0.8 + 8.0 / 2 ** 7


def test_boundary_fails_when_the_window_never_passes():
    with pytest.raises(timing.TimingError):
        timing.boundary(lambda x: False, -4.0, 4.0, 7)


def test_boundary_returns_the_low_end_when_everything_passes():
    assert timing.boundary(lambda x: True, -4.0, 4.0, 7) == -4.0


def test_levels_leave_a_middle_voltage_undecided():
    assert timing.levels([1.1, 0.05, 0.6], 1.2) == [1, 0, None]


def test_setup_takes_the_new_address_and_hold_the_old_one():
    setup = timing.Case("read", "ab", "setup", 0, 15)
    hold = timing.Case("read", "ab", "hold", 0, 15)
    assert timing.expected_read(setup) == timing.COLUMN_BITS[15]
    assert timing.expected_read(hold) == timing.COLUMN_BITS[0]
    assert timing.COLUMN_BITS[0] != timing.COLUMN_BITS[15]


def column_zero(expected):
    return [expected[(row, 0)] for row in range(16)]


def byte_of_row(expected, row, byte):
    return [expected[(row, column)] for column in range(8 * byte, 8 * byte + 8)]


def test_write_address_cases_write_exactly_one_row():
    setup = timing.expected_write(timing.Case("write", "aa", "setup", 15, 0))
    hold = timing.expected_write(timing.Case("write", "aa", "hold", 15, 0))
    assert column_zero(setup) == [1] + [0] * 15
    assert column_zero(hold) == [0] * 15 + [1]
    assert setup[(0, 1)] == 0 and setup[(15, 1)] == 1
    assert byte_of_row(setup, 0, 1) == [1, 0] * 4 and byte_of_row(setup, 15, 1) == [0, 1] * 4


def test_enable_dropped_before_the_edge_leaves_its_byte_old():
    for byte, enable in enumerate(timing.ENABLES):
        expected = timing.expected_write(timing.Case("write", enable, "setup", 1, 0))
        assert column_zero(expected)[:15] == [0] * 15
        assert byte_of_row(expected, 15, byte) == [0, 1] * 4
        assert byte_of_row(expected, 15, 1 - byte) == [1, 0] * 4
        assert byte_of_row(expected, 0, 0) == byte_of_row(expected, 0, 1) == [0, 1] * 4


def test_enable_taken_writes_its_byte_beside_the_other():
    for enable in timing.ENABLES:
        for case in (timing.Case("write", enable, "setup", 0, 1), timing.Case("write", enable, "hold", 1, 0)):
            expected = timing.expected_write(case)
            assert byte_of_row(expected, 15, 0) == byte_of_row(expected, 15, 1) == [1, 0] * 4
            assert column_zero(expected)[:15] == [0] * 15


def test_each_enable_masks_only_its_own_byte():
    assert timing.written_bytes(timing.Case("write", "wea0", "hold", 0, 1)) == {(15, 1)}
    assert timing.written_bytes(timing.Case("write", "wea1", "hold", 0, 1)) == {(15, 0)}
    assert timing.written_bytes(timing.Case("write", "da", "setup", 0, 1)) == {(15, 0), (15, 1)}


def test_data_cases_start_every_cell_at_the_other_bit():
    for kind in ("setup", "hold"):
        for before, after in ((0, 1), (1, 0)):
            case = timing.Case("write", "da", kind, before, after)
            expected = timing.expected_write(case)
            for column in range(timing.COLUMNS):
                wanted = expected[(15, column)]
                assert timing.write_start(case, column) == 1 - wanted
                assert expected[(0, column)] == 1 - wanted
            assert column_zero(expected)[:15] == [1 - expected[(15, 0)]] * 15


def test_neighbouring_columns_write_opposite_data():
    case = timing.Case("write", "da", "setup", 0, 1)
    expected = timing.expected_write(case)
    assert [expected[(15, column)] for column in range(4)] == [1, 0, 1, 0]
    hold = timing.expected_write(timing.Case("write", "da", "hold", 0, 1))
    assert [hold[(15, column)] for column in range(4)] == [0, 1, 0, 1]


def test_write_deck_draws_two_whole_rows_and_one_cell_of_the_rest():
    cells = timing.write_cells()
    assert len(cells) == 2 * 16 + 14
    deck = timing.write_deck(timing.Case("write", "da", "hold", 0, 1), 6.5, "fs")
    assert "mos_fs" in deck and ".temp 85" in deck
    assert deck.count("issra_write_driver\n") + deck.count("issra_write_driver\r") >= 16
    assert "xc15_15 wbl15 wblb15 wwl15_1 " in deck and "xc7_1 " not in deck


def test_write_deck_puts_each_byte_of_a_full_row_on_its_own_line():
    deck = timing.write_deck(timing.Case("write", "wea1", "setup", 0, 1), 5.0, "fast")
    for row in timing.FULL_ROWS:
        for column in range(timing.COLUMNS):
            assert f"xc{row}_{column} wbl{column} wblb{column} wwl{row}_{column // 8} " in deck
        assert f"cwc{row} wwl{row}_0 wwl{row}_1 {{c_wwl{row}_pair}}" in deck
        assert f"xg{row}_" not in deck
    assert "cw15_0 wwl15_0 0 {c_wwl15_0-c_wwl15_pair}" in deck and "cw15_1 wwl15_1 0 {c_wwl15_1-c_wwl15_pair}" in deck
    assert f'.include "{timing.WORD_LINE_LOADS}"' in deck


def test_write_deck_lumps_the_missing_cells_of_both_lines():
    deck = timing.write_deck(timing.Case("write", "aa", "setup", 0, 15), 5.0, "slow")
    assert "xc7_0 wbl0 wblb0 wwl7_0 " in deck
    assert "xg7_0 0 wwl7_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=14" in deck
    assert "xg7_1 0 wwl7_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16" in deck


def test_write_deck_wires_the_shared_timer_to_every_driver():
    deck = timing.write_deck(timing.Case("write", "wea0", "hold", 1, 0), 6.5, "sf")
    decoder = next(line for line in deck.splitlines() if line.startswith("xdec "))
    pins = decoder.split()[1:-1]
    assert pins[:9] == ["clka", "wea0", "wea1", "aa0", "aa1", "aa2", "aa3", "iso", "ready"]
    assert pins[9:41] == [f"wwl{row}_0" for row in range(16)] + [f"wwl{row}_1" for row in range(16)]
    assert pins[41:] == ["wt", "vdd", "vdd", "0"]
    for column in range(timing.COLUMNS):
        assert f"xdrv{column} clka wt da{column} wbl{column} wblb{column} vdd 0 issra_write_driver" in deck
    assert "meas tran reopen when v(wt)=" in deck


def test_enable_that_does_not_move_stays_high():
    deck = timing.write_deck(timing.Case("write", "wea0", "setup", 0, 1), 5.0, "fs")
    assert "vwea1 wea1_in 0 pwl(0 1.08)" in deck
    assert "vwea0 wea0_in 0 pwl(0 0.0 5.0000n 0.0 5.1000n 1.08)" in deck


def test_input_edge_lands_at_the_change_time():
    assert timing.pwl(0, 1, 5.0, 1.2) == "pwl(0 0.0 5.0000n 0.0 5.1000n 1.2)"
    assert timing.pwl(1, 1, 5.0, 1.2) == "pwl(0 1.2)"


def test_missing_measure_fails():
    with pytest.raises(timing.TimingError):
        timing.measured("qb_end = 1.1e+00\n", ["qb_end", "q0_end"])


def test_garbled_measure_fails():
    with pytest.raises(timing.TimingError):
        timing.measured("qb_end = failed\n", ["qb_end"])


def test_every_signal_has_both_kinds_and_both_directions():
    names = {case.name for case in timing.cases()}
    assert len(names) == 24
    for signal in ("ab", "reb", "aa", "wea0", "wea1", "da"):
        for kind in ("setup", "hold"):
            assert sum(f"_{signal}_{kind}_" in name for name in names) == 2


def test_read_bitline_starts_where_a_wrong_outcome_shows():
    for kind in ("setup", "hold"):
        for before, after in ((0, 1), (1, 0)):
            case = timing.Case("read", "reb", kind, before, after)
            taken = after if kind == "setup" else before
            assert (timing.initial_bitline(case) == timing.expected_read(case)) == (not taken)
        for before, after in ((0, 15), (15, 0)):
            case = timing.Case("read", "ab", kind, before, after)
            assert timing.initial_bitline(case) != timing.expected_read(case)

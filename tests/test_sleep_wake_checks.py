# Sleep and wake bench figures on made-up runs
import numpy as np
import pytest

from issra import sleepcheck, stimulus, wakecheck

PREFIX = "xdut"
ARRAY = [0x1234 * (row + 1) & 0xFFFF for row in range(16)]
CELLS = [f"v({PREFIX}.xarray.xr{row}_xc{column}_{node})" for row in range(16) for column in range(16) for node in ("q", "qb")]


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def cell_columns(rail, flipped=()):
    columns = {}
    for row in range(16):
        for column in range(16):
            value = stimulus.bit(ARRAY[row], column) ^ ((row, column) in flipped)
            base = f"v({PREFIX}.xarray.xr{row}_xc{column}"
            columns[f"{base}_q)"] = np.array([rail * value, rail * value])
            columns[f"{base}_qb)"] = np.array([rail * (1 - value), rail * (1 - value)])
    return columns


def sleep_run(folder, end_rail=0.95, flipped=(), point_flipped=()):
    time = np.array([0.0, 1e-8])
    cells = cell_columns(0.95, point_flipped)
    first = {"time": time, f"v({PREFIX}.vdda)": np.array([0.95, 0.97]), f"v({PREFIX}.vddp)": np.array([0.2, 0.2])}
    write(folder / "sleep_point.txt", first | cells)
    time = np.linspace(0, 2e-2, 101)
    rails = {"time": time, f"v({PREFIX}.vdda)": np.full_like(time, end_rail), f"v({PREFIX}.vddp)": np.full_like(time, 0.2),
             "i(vdd)": np.full_like(time, -1.0e-6), "i(vsense_da0)": np.full_like(time, 2e-9), "i(vsense_clka)": np.full_like(time, -1e-9)}
    write(folder / "sleep_rails.txt", rails)
    cells = {name: np.repeat(values[-1], 2) for name, values in cell_columns(end_rail, flipped).items()}
    write(folder / "sleep_cells.txt", {"time": np.array([0.0, 2e-2])} | cells)


def expected():
    return {"programs": {"0": {"array": ARRAY, "reads": []}}}


def test_sleep_figures(tmp_path):
    print("sleep: current, pins, rails against the operating point, and held bits of a known run")
    sleep_run(tmp_path, end_rail=0.957, flipped={(3, 4), (9, 9)})
    figures = sleepcheck.figures(tmp_path, expected(), PREFIX)
    assert figures["iret_ua"] == pytest.approx(1.001, rel=1e-6)
    assert figures["pin_current_na"] == pytest.approx(1.0, rel=1e-6)
    assert figures["rail_error_mv"] == pytest.approx(7.0, rel=1e-6)
    assert figures["vdda_op_mv"] == pytest.approx(950.0, rel=1e-9)
    assert figures["bits_held"] == 254


def test_sleep_point_that_lost_data_fails(tmp_path):
    print("sleep: an operating point with one cell at the wrong data")
    sleep_run(tmp_path, point_flipped={(0, 0)})
    with pytest.raises(ValueError):
        sleepcheck.figures(tmp_path, expected(), PREFIX)


def test_sleep_missing_cell_fails(tmp_path):
    print("sleep: one storage node missing from the cells file")
    sleep_run(tmp_path)
    path = tmp_path / "sleep_cells.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    missing = lines[0].index(CELLS[300])
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line) if index != missing) for line in lines) + "\n")
    with pytest.raises(KeyError):
        sleepcheck.figures(tmp_path, expected(), PREFIX)


def test_sleep_missing_file_fails(tmp_path):
    print("sleep: no rails file")
    sleep_run(tmp_path)
    (tmp_path / "sleep_rails.txt").unlink()
    with pytest.raises(ValueError):
        sleepcheck.figures(tmp_path, expected(), PREFIX)


def wake_run(folder, release, ready, vddp_at_release, we_bump=0.04):
    time = np.linspace(0, 1.2e-6, 24001)
    supply = 1.08
    waves = {"time": time,
             "v(sleep)": np.where(time < release, supply, 0.0),
             "v(ready)": np.where(time < ready, 0.0, supply),
             "v(xdut.xcore.vdda)": np.full_like(time, 0.9),
             "v(xdut.xcore.vddp)": np.where(time < release / 2, 0.5, vddp_at_release),
             "v(xdut.xcore.xwdec.we0)": np.where(time < release, 0.3, 0.0),
             "v(xdut.xcore.xwdec.we1)": np.where(time < release, 0.3, 0.0) + np.where(abs(time - 2e-7) < 1e-9, we_bump, 0.0),
             "v(clkb)": np.zeros_like(time), "i(vdd)": np.zeros_like(time)}
    for index in range(16):
        waves[f"v(qb{index})"] = np.full_like(time, supply * stimulus.bit(0xA5A5, index))
    write(folder / "waves.txt", waves)
    reads = [{"cycle": 4, "address": 0, "word": 0xA5A5, "clkb_rise": 2.225e-7, "sample": 2.715e-7},
             {"cycle": 5, "address": 1, "word": 0xA5A4, "clkb_rise": 2.725e-7, "sample": 3.215e-7}]
    return {"programs": {"0": {"reads": reads, "extra": {"release": 0}}}}


def test_wake_figures(tmp_path):
    print("wake: release at 33 ns, ready at 183 ns, VDDP 4 mV off at release, latch 40 mV after release")
    case = wake_run(tmp_path, 33.05e-9, 183.05e-9, 0.504)
    figures = wakecheck.figures(tmp_path, case, 1.08, "xdut.xcore")
    assert figures["wake_ns"] == pytest.approx(150.0, abs=0.2)
    assert figures["rail_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["first_read_bits_correct"] == 16
    assert figures["bits_correct"] == 31
    assert figures["wea_latch_max_mv"] == pytest.approx(40.0, abs=0.01)


def test_wake_latch_without_probe_fails(tmp_path):
    print("wake: the far byte's write enable latch missing from the waves")
    case = wake_run(tmp_path, 33.05e-9, 183.05e-9, 0.5)
    path = tmp_path / "waves.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    missing = lines[0].index("v(xdut.xcore.xwdec.we1)")
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line) if index != missing) for line in lines) + "\n")
    with pytest.raises(ValueError):
        wakecheck.figures(tmp_path, case, 1.08, "xdut.xcore")


def test_wake_without_ready_fails(tmp_path):
    print("wake: READY never rises")
    case = wake_run(tmp_path, 33.05e-9, 2e-6, 0.5)
    with pytest.raises(ValueError):
        wakecheck.figures(tmp_path, case, 1.08, "xdut.xcore")

# Sleep bench probe lists
import numpy as np

from issra import sleep_probes, sleepcheck, stimulus

ARRAY = [(0x9D3B * (row + 3)) & 0xFFFF for row in range(16)]


def control_lists(text):
    """The rails and cells variables, expanded as ngspice's control language does."""
    variables = {}
    for line in text.splitlines():
        if line.startswith("set "):
            name, words = line[4:].split(" = ", 1)
            words = words.removeprefix("( ").removesuffix(" )").split()
            variables[name] = [item for word in words
                               for item in (variables[word[1:]] if word.startswith("$") else [word])]
    return variables


def test_probe_counts_and_order():
    print("probes: 32 rail and pin probes, 512 storage nodes, each saved once")
    text = sleep_probes.probe_cards()
    lists = control_lists(text)
    assert len(lists["rails"]) == 3 + 29
    assert len(lists["cells"]) == 512
    assert lists["cells"][:3] == ["v(xdut.xarray.xr0_xc0_q)", "v(xdut.xarray.xr0_xc0_qb)", "v(xdut.xarray.xr0_xc1_q)"]
    assert lists["cells"][-1] == "v(xdut.xarray.xr15_xc15_qb)"
    saved = [word for line in text.splitlines() if line.startswith(".save ") for word in line.split()[1:]]
    assert sorted(saved) == sorted(lists["rails"] + lists["cells"])
    assert len(set(saved)) == len(saved)


def test_probes_carry_every_pin_current():
    print("probes: a sense current for every write and read pin")
    rails = sleep_probes.rail_probes()
    for pin in stimulus.WRITE_PINS + stimulus.READ_PINS:
        assert f"i(vsense_{pin.lower()})" in rails


def test_probes_feed_the_sleep_figures(tmp_path):
    print("probes: a run written under the generated names gives the sleep figures")
    lists = control_lists(sleep_probes.probe_cards())
    time = np.linspace(0, 2e-2, 101)
    levels = {}
    for row in range(16):
        for column in range(16):
            one = stimulus.bit(ARRAY[row], column)
            levels[f"v(xdut.xarray.xr{row}_xc{column}_q)"] = 0.9 * one
            levels[f"v(xdut.xarray.xr{row}_xc{column}_qb)"] = 0.9 * (1 - one)
    rails = {"v(xdut.vdda)": 0.9, "v(xdut.vddp)": 0.0005, "i(vdd)": -4e-7, "i(vsense_da3)": 1e-9}

    def write(path, names):
        values = [np.full_like(time, levels.get(name, rails.get(name, 0.0))) for name in names]
        rows = np.column_stack([time] + values)
        path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")

    write(tmp_path / "sleep_point.txt", lists["rails"] + lists["cells"])
    rails["v(xdut.vddp)"] = 0.0
    write(tmp_path / "sleep_rails.txt", lists["rails"])
    write(tmp_path / "sleep_cells.txt", lists["cells"])
    figures = sleepcheck.figures(tmp_path, {"programs": {"0": {"array": ARRAY}}}, "xdut")
    assert figures["bits_held"] == 256
    assert abs(figures["iret_ua"] - 0.401) < 1e-6
    assert abs(figures["vddp_op_mv"] - 0.5) < 1e-9
    assert abs(figures["rail_error_mv"] - 0.5) < 1e-9

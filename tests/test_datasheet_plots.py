# Datasheet plots
import pytest

from issra import datasheet_plots as plots


def sleep_run(folder, name, current_ua, vdda_mv):
    run = folder / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"checking sleep run\nvdda_op_mv = {vdda_mv}\niret_ua = {current_ua}\nbits_held = 256\n")


def test_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("running\niret_ua = 0.643\nvdda_op_mv = 1116.2\nnot = a number\n")
    assert plots.figures(log) == {"iret_ua": 0.643, "vdda_op_mv": 1116.2}


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "post.log")


def test_retention_points_keep_corner_and_temperature(tmp_path):
    sleep_run(tmp_path, "fast_temp_85.0", 0.64, 1116.0)
    sleep_run(tmp_path, "typ_temp_0.0", 0.0024, 1027.0)
    points = sorted(plots.retention_points(tmp_path))
    assert points == [("fast", 85.0, 0.64, 1116.0), ("typ", 0.0, 0.0024, 1027.0)]


def test_retention_run_without_current_fails(tmp_path):
    run = tmp_path / "typ_temp_27.0"
    run.mkdir()
    (run / "post.log").write_text("vdda_op_mv = 1030\n")
    with pytest.raises(plots.PlotError, match="iret_ua"):
        plots.retention_points(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.retention_points(tmp_path)


def test_random_reads_of_the_energy_bench_toggle_seven_and_a_half_bits():
    assert plots.random_toggle_share("tests/cases/read_energy.toml") == pytest.approx(7.5 / 16)


def test_retention_plot_is_written(tmp_path):
    sleep_run(tmp_path / "runs", "typ_temp_0.0", 0.0024, 1027.0)
    sleep_run(tmp_path / "runs", "typ_temp_85.0", 0.087, 1013.0)
    out = tmp_path / "retention.png"
    assert plots.main(["retention", str(tmp_path / "runs"), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_model_plots_without_runs_fail(tmp_path):
    assert plots.main(["access", str(tmp_path), "--out", str(tmp_path / "access.png")]) == 1

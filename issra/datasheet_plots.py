# Datasheet plots
import argparse
import re
import sys
from pathlib import Path

import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from issra import model, stimulus  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)$")
SIZE_IN = (5.0, 3.2)
CORNER_LABELS = {"typ": "typ, tt 1.20 V", "slow": "slow, ss 1.08 V", "fast": "fast, ff 1.32 V"}
DPI = 100


class PlotError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of a run's log, by name; a missing log is an error."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def retention_points(folder):
    """(corner, temperature, retention current in uA, retention voltage in mV) of every sleep run."""
    points = []
    for run in sorted(Path(folder).iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not match:
            continue
        current_ua, vdda_mv = need(figures(run / "post.log"), ["iret_ua", "vdda_op_mv"], run)
        points.append((match["corner"], float(match["temp"]), current_ua, vdda_mv))
    if not points:
        raise PlotError(f"no sleep runs in {folder}")
    return points


def plot_retention(folder, out):
    points = retention_points(folder)
    figure, (current, voltage) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)

    # one line per corner
    for corner in sorted({point[0] for point in points}):
        mine = sorted(point[1:] for point in points if point[0] == corner)
        temps = [point[0] for point in mine]
        label = CORNER_LABELS.get(corner, corner)
        current.semilogy(temps, [point[1] for point in mine], "o-", label=label)
        voltage.plot(temps, [point[2] for point in mine], "o-", label=label)

    current.set(xlabel="temperature (C)", ylabel="retention current (uA)")
    voltage.set(xlabel="temperature (C)", ylabel="VDDA asleep (mV)")
    for axes in (current, voltage):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out} from {len(points)} sleep runs", flush=True)


def model_runs(folder):
    """{corner: (parameters, command log figures)} of every model run under folder/CORNER."""
    runs = {}
    for parameters_path in sorted(Path(folder).glob("*/spec/model/*/model.json")):
        try:
            parameters = model.load_parameters(parameters_path)
        except model.ModelError as error:
            raise PlotError(str(error)) from None
        runs[parameters.corner] = (parameters, figures(parameters_path.parent / "command.log"))
    if not runs:
        raise PlotError(f"no model runs under {folder}")
    return runs


def random_toggle_share(case):
    """Mean share of the 16 bits that change in the random reads of the read_energy bench."""
    settings = tomllib.loads(Path(case).read_text())
    program = stimulus.read_energy_program(settings["seed"], settings["repeats"], settings["randoms"],
                                           settings["tries"])
    words = [program.array[cycle.read] for cycle in program.cycles]
    randoms = words[settings["repeats"] - 1:]
    changes = [bin(before ^ after).count("1") for before, after in zip(randoms, randoms[1:])]
    return sum(changes) / len(changes) / model.BITS


def plot_energy(models, bench_log, case, out, period_ns=50.0):
    runs = model_runs(models)
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    shares = np.linspace(0, 1, 41)

    # model lines
    for corner, (parameters, _) in sorted(runs.items()):
        energies = [parameters.read.toggle_pj(share, period_ns) for share in shares]
        axes.plot(shares, energies, "-", label=f"model, {CORNER_LABELS.get(corner, corner)}")

    # the read_energy bench's sequence, on transistors and in the model, with its address changes
    share = random_toggle_share(case)
    fixed_pj, random_pj = need(figures(bench_log), ["fixed_pj", "random_pj"], bench_log)
    axes.plot([0, share], [fixed_pj, random_pj], "ks", label="read_energy bench, transistors, typ")
    if "typ" in runs:
        model_fixed_pj, model_random_pj = need(runs["typ"][1], ["energy_fixed_pj", "energy_random_pj"], "model run at typ")
        axes.plot([0, share], [model_fixed_pj, model_random_pj], "ko", markerfacecolor="none",
                  label="read_energy bench sequence, model, typ")

    axes.set(xlabel="share of bits that change (lines: one address)",
             ylabel="read energy per word (pJ)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out} from {len(runs)} model runs and {bench_log}", flush=True)


def plot_access(models, out):
    runs = model_runs(models)
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)

    # worst-edge distribution of each corner with the bitline pairs apart, and the transistors' critical column
    for corner, (parameters, printed) in sorted(runs.items()):
        worst = parameters.access()[2]
        times = np.linspace(worst.mean_ns - 5 * worst.sigma_ns, worst.mean_ns + 5 * worst.sigma_ns, 201)
        density = np.exp(-0.5 * ((times - worst.mean_ns) / worst.sigma_ns) ** 2)
        line, = axes.plot(times, density, "-", label=f"model, {CORNER_LABELS.get(corner, corner)}")
        axes.axvline(worst.four_sigma_ns, color=line.get_color(), linestyle=":")
        transistor_ns, = need(printed, ["access_transistor_ns"], f"model run at {corner}")
        axes.plot([transistor_ns], [1.05], "v", color=line.get_color())

    axes.set(xlabel="read access, CLKB 50% to QB 50%, RBL pairs apart (ns)", ylabel="relative density", ylim=(0, 1.15))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, title="dotted: mean + 4 sigma; marker: transistors", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out} from {len(runs)} model runs", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots from recorded runs")
    commands = parser.add_subparsers(dest="plot", required=True)
    retention = commands.add_parser("retention")
    retention.add_argument("runs", type=Path, help="folder of the sleep runs, one per corner and temperature")
    retention.add_argument("--out", type=Path, required=True)
    energy = commands.add_parser("energy")
    energy.add_argument("models", type=Path, help="folder of the model runs, one per corner")
    energy.add_argument("bench", type=Path, help="post.log of a read_energy run at typ")
    energy.add_argument("--case", type=Path, default=Path("tests/cases/read_energy.toml"))
    energy.add_argument("--out", type=Path, required=True)
    access = commands.add_parser("access")
    access.add_argument("models", type=Path, help="folder of the model runs, one per corner")
    access.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)

    try:
        if options.plot == "retention":
            plot_retention(options.runs, options.out)
        elif options.plot == "energy":
            plot_energy(options.models, options.bench, options.case, options.out)
        else:
            plot_access(options.models, options.out)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

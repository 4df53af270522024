# Read data, access time and energy from a bench run
import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from issra import stimulus

BITS = 16


def load_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name.lower() not in waves:
        raise ValueError(f"the waves hold no {name}")
    return waves[name.lower()]



def level_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when * 1e9:.3f} ns lies outside the run")
    return float(np.interp(when, time, values))


def crossing(time, values, level, after, direction):
    """First time after 'after' that the signal crosses level going up (+1) or down (-1)."""
    above = values > level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] != above[index - 1] and above[index] == (direction > 0):
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def check_reads(waves, reads, supply):
    """Bits read correctly, and the smallest distance of a sampled QB from mid-supply."""
    time = column(waves, "time")
    correct, margin = 0, np.inf
    for read in reads:
        for index in range(BITS):
            level = level_at(time, column(waves, f"v(qb{index})"), read["sample"])
            wanted = stimulus.bit(read["word"], index)
            correct += (level > supply / 2) == bool(wanted)
            margin = min(margin, abs(level - supply / 2))
    return correct, margin


@dataclass
class Access:
    """Clock-to-output time of one bit that changed, how its paired bitline moved, and its read's case."""

    bit: int
    rising: bool
    seconds: float
    late: bool
    pair: str
    case: str = None


def pair_motion(before, after, index):
    """How the paired bitline (columns 2k and 2k+1) moved while this one changed: apart, together or still."""
    pair = index ^ 1
    mine = stimulus.bit(after, index) - stimulus.bit(before, index)
    theirs = stimulus.bit(after, pair) - stimulus.bit(before, pair)
    if theirs == 0:
        return "still"
    return "together" if theirs == mine else "apart"


def access_times(waves, reads, supply, bits=range(BITS), start=None):
    """Clock-to-output times of every bit that changes, one Access each.

    The first read is timed against the starting bitlines when they are given. A bit that has
    not reached its new value by the sampling time of its read is late: its access time is at
    least the whole window, and the window is what it gets.
    """
    time, clock = column(waves, "time"), column(waves, "v(clkb)")
    found, previous = [], start
    for read in reads:
        if previous is not None:
            edge = crossing(time, clock, supply / 2, read["clkb_rise"] - 1e-9, +1)
            if edge is None:
                raise ValueError(f"no CLKB edge near {read['clkb_rise'] * 1e9:.1f} ns")
            for index in bits:
                before, after = stimulus.bit(previous, index), stimulus.bit(read["word"], index)
                if before != after:
                    output = crossing(time, column(waves, f"v(qb{index})"), supply / 2, edge, +1 if after else -1)
                    late = output is None or output > read["sample"]
                    found.append(Access(index, bool(after), (read["sample"] if late else output) - edge, late,
                                        pair_motion(previous, read["word"], index), read.get("case")))
        previous = read["word"]
    return found


def worst_ns(times, keep=lambda access: True):
    return max((access.seconds for access in times if keep(access)), default=float("nan")) * 1e9


def write_edge_timing(waves, reads, supply, bit=14):
    """Where the write bitline edge fell in each write_edge read: WBLB and RBL of one column at 50%, from CLKB.

    The WBLB edge must fall inside the read, or the case did not test what it names. An RBL that
    has not crossed by the sampling time gets the whole window, as a late bit does.
    """
    name = f"v(xdut.wblb{bit})"
    edge_reads = [read for read in reads if read.get("case") == "write_edge"]
    if not edge_reads:
        return {}
    time, clock = column(waves, "time"), column(waves, "v(clkb)")
    figures = {}
    for read in edge_reads:
        edge = crossing(time, clock, supply / 2, read["clkb_rise"] - 1e-9, +1)
        if edge is None:
            raise ValueError(f"no CLKB edge near {read['clkb_rise'] * 1e9:.1f} ns")
        wblb = crossing(time, column(waves, name), supply / 2, edge, -1)
        if wblb is None or wblb > read["sample"]:
            raise ValueError(f"no WBLB{bit} fall inside the read at {read['clkb_rise'] * 1e9:.1f} ns")
        rbl = crossing(time, column(waves, f"v(xdut.rbl{bit})"), supply / 2, edge, +1)
        if rbl is None or rbl > read["sample"]:
            rbl = read["sample"]
        figures["write_edge_wblb_ns"] = (wblb - edge) * 1e9
        figures["write_edge_rbl_ns"] = (rbl - edge) * 1e9
    return figures


def energy(waves, supply, start, stop):
    """Energy drawn from the supply between two times, from the current into its source."""
    time, current = column(waves, "time"), -column(waves, "i(vdd)")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"energy window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, current), grid) * supply)


def read_energy_figures(waves, reads, extra, supply):
    """Fixed energy of a repeated read, energy of a random read, their ratio and the cost of a rising bitline."""
    window = [(read["clkb_rise"], read["clkb_rise"] + stimulus.PERIOD) for read in reads]
    cycles = [energy(waves, supply, start, stop) for start, stop in window]
    repeats = extra["repeats"]
    same = cycles[1:repeats]
    random = cycles[repeats:]
    if len(same) < 2 or len(random) < 2:
        raise ValueError("too few reads to compare")
    fixed, mixed = float(np.mean(same)), float(np.mean(random))
    return {
        "fixed_pj": fixed * 1e12,
        "random_pj": mixed * 1e12,
        "per_rise_pj": (sum(random) - fixed * len(random)) / extra["rising_bits"] * 1e12,
        "ratio_pct": 100 * fixed / mixed,
    }


def report(expected, folder, key, supply):
    program = expected["programs"].get(str(key))
    if program is None:
        raise ValueError(f"the stimulus has no program {key}")
    waves = load_waves(Path(folder) / "waves.txt")
    reads = program["reads"]
    kind = expected["case"]["kind"]
    figures = {}

    # every read checked
    correct, margin = check_reads(waves, reads, supply)
    figures["bits_correct"] = correct
    figures["bits_read"] = len(reads) * BITS
    figures["worst_margin_mv"] = margin * 1e3

    # clock to output of every changing bit, which also shows mismatch where the counts cannot
    if kind in ("read_access", "write_read"):
        times = access_times(waves, reads, supply, start=program.get("bitlines"))
        if not times:
            raise ValueError("no read changed a bit")
        figures["access_ns"] = worst_ns(times)
        figures["access_rise_ns"] = worst_ns(times, lambda access: access.rising)
        figures["access_fall_ns"] = worst_ns(times, lambda access: not access.rising)
        for motion in ("apart", "together"):
            if any(access.pair == motion and access.case is None for access in times):
                figures[f"access_{motion}_ns"] = worst_ns(
                    times, lambda access: access.pair == motion and access.case is None)
        for case in sorted({access.case for access in times if access.case}):
            figures[f"access_{case}_ns"] = worst_ns(times, lambda access: access.case == case)
        figures["late_bits"] = sum(access.late for access in times)
        figures.update(write_edge_timing(waves, reads, supply))

    # supply power over the cycles
    if kind == "traffic":
        start = stimulus.clka_rise(0)
        stop = stimulus.clka_rise(len(reads))
        figures["power_uw"] = energy(waves, supply, start, stop) / (stop - start) * 1e6
    if kind == "read_energy":
        figures.update(read_energy_figures(waves, reads, program["extra"], supply))
    return figures


def run_post(description, bench, compute, prefix="xdut"):
    """Command line of a bench's post script; compute(arguments, folder, expected, supply) gives the figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", nargs="?", default=bench)
    parser.add_argument("--stimulus", default="build/stimulus")
    parser.add_argument("--prefix", default=prefix)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"checking {arguments.bench} run in {folder}", flush=True)
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        expected = json.loads((Path(arguments.stimulus) / f"{arguments.bench}.json").read_text())
        figures = compute(arguments, folder, expected, supply)
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"{arguments.bench} check failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    def compute(arguments, folder, expected, supply):
        key = str(int(float(os.environ.get("SIGNOFF_PATTERN", "0"))))
        return report(expected, folder, key, supply)

    run_post("figures of one bench run", None, compute)


if __name__ == "__main__":
    main()

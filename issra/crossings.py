# Block decks at the crossings of the specification's ranges
import argparse
import math
import re
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from issra.spice import NUMBER

CORNERS = {"tt": "typ", "ss": "slow", "ff": "fast", "sf": "sf", "fs": "fs"}

# figures that each block's deck must print, in table order
FIGURES = {
    "read_path": ("access_ns", "bits_wrong", "keeper_high_mv", "keeper_low_mv", "isolated_mv", "same_fj", "change16_fj"),
    "write_path": ("write_ns", "bits_wrong", "wwl_on_ns", "wwl_off_ns", "isolated_mv", "supply_ua"),
    "write_decoder": ("iso_mv", "wrong_lines", "timer_margin_ns"),
    "bitcell": ("vret_mv", "lobe_low_mv", "lobe_high_mv", "snm_mv"),
    "sleep": ("vdda_sleep_mv", "vdda_end_mv", "rail_error_mv", "settle_ms", "cells_held", "supply_na"),
    "sequencer": ("wake_ns", "wake_clamp_ns", "sleep_ns", "gated_clock_mv", "failures"),
}

# the read and write paths run on the extracted array, the write decoder on its extracted word
# line loads, and the other blocks on schematics
VIEWS = {"read_path": "extracted array", "write_path": "extracted array", "write_decoder": "schematic, extracted word line loads"}

CRITERIA = {
    "read_path": "All 576 QB bits of the 36 checks are right, both access measures on column 15 succeed with "
                 "RBL14 and RBL15 moving apart, RWL and QB stay below 10% and RWLB above 90% of VDD while ISO is "
                 "high, and the keeper holds RBL within 10% of its rail against 15 opposite cells.",
    "write_path": "All 272 stored bits are right, no write word line rises above 0.1 V while ISO is high, the "
                  "two cleared write enable latches stay below 0.1 V, and every write time is measured.",
    "write_decoder": "Both enable latches start at 1 and no WE or write word line is above 300 mV after ISO "
                     "falls, each of the 32 byte writes, the write of nothing and the whole-word write raises "
                     "exactly its own lines, and the data latches reopen after the last raised word line is "
                     "below 0.3 V.",
    "bitcell": "Every cell of the sleeping array holds its data at the retention voltage, and the nominal "
               "cell's hold SNM at that voltage is at least 50 mV.",
    "sleep": "Every cell holds at the sleeping point and after 200 ms of clamp start-up from the awake state, "
             "and VDDA ends within 10 mV of the sleeping point.",
    "sequencer": "ISO, PERIPH_OFF, ARRAY_OFF, READY and the state bit are right at every check of both runs, "
                 "wake-up takes 150 - trel to 200 ns, and the gated clock stays low while READY.",
}

STOPS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|failed!|[Tt]imestep too small|simulation\(s\) aborted"
                   r"|singular matrix|^Traceback")


@dataclass
class Run:
    block: str
    process: str
    vdd: float
    temp: float
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    @property
    def name(self):
        return f"{self.block}-{self.process}-{self.vdd:.2f}-{self.temp:g}"


def parse_name(name):
    """(block, process, vdd, temp) from a run folder name such as read_path-ss-1.08-0."""
    parts = name.split("-")
    if len(parts) != 4 or parts[0] not in FIGURES or parts[1] not in CORNERS:
        raise ValueError(f"'{name}' is not BLOCK-PROCESS-VDD-TEMP")
    try:
        return parts[0], parts[1], float(parts[2]), float(parts[3])
    except ValueError:
        raise ValueError(f"'{name}' holds no number for VDD or TEMP") from None


def parse_log(text, block):
    """Figures and problems of one run's log. A run passes only with no problem."""
    deck = block
    figures, problems, verdicts, status, last = {}, [], [], None, ""

    # read every line the deck, ngspice and make wrote
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("figure"):
            match = re.fullmatch(rf"figure (\w+) = ({NUMBER})", stripped)
            if not match:
                problems.append(f"unparsed line '{stripped[:60]}'")
            elif match[1] in figures:
                problems.append(f"{match[1]} printed twice")
            else:
                figures[match[1]] = float(match[2])
            continue
        verdict = re.fullmatch(rf"{deck}: (PASS|FAIL)", stripped)
        if verdict:
            verdicts.append(verdict[1])
            continue
        exit_line = re.fullmatch(r"exit status (\d+)", stripped)
        if exit_line:
            status = int(exit_line[1])
            continue
        if STOPS.search(line):
            problems.append(stripped[:100])
        if stripped:
            last = stripped

    # judge the run
    if status is None:
        problems.append("the run stopped before its end")
    if not verdicts:
        problems.append("no verdict" + (f" (last output: {last[:80]})" if last else ""))
    elif len(verdicts) > 1:
        problems.append(f"{len(verdicts)} verdict lines")
    elif verdicts[0] == "FAIL":
        problems.append("the deck reports FAIL")
    if status not in (None, 0):
        problems.append(f"exit status {status}")
    for name in FIGURES[block]:
        if name not in figures:
            problems.append(f"no {name}")
        elif not math.isfinite(figures[name]):
            problems.append(f"{name} is not a number")
    return figures, problems


def load_run(log, block=None):
    """One run from its log, named by its folder. A missing log is a failed run."""
    log = Path(log)
    if block is None:
        block, process, vdd, temp = parse_name(log.parent.name)
    else:
        process, vdd, temp = "", math.nan, math.nan
    run = Run(block, process, vdd, temp)
    if not log.is_file():
        run.problems.append("no log")
        return run
    run.figures, run.problems = parse_log(log.read_text(errors="replace"), block)
    return run


def figure_text(run):
    return ", ".join(f"{name} = {run.figures[name]:.4g}" for name in FIGURES[run.block] if name in run.figures)


def result_text(run):
    if run.passed:
        return "PASS"
    return "FAIL: " + "; ".join(run.problems[:3])


def table(runs, when):
    """The reStructuredText page of every run."""
    runs = sorted(runs, key=lambda run: (list(FIGURES).index(run.block), run.process, run.vdd, run.temp))
    failed = [run for run in runs if not run.passed]
    blocks = list(dict.fromkeys(run.block for run in runs))
    lines = [
        "Block decks at the crossings",
        "============================",
        "",
        ".. This page is generated by issra/crossings.py when make crossings runs. Edit the decks or the",
        "   generator, never this page.",
        "",
        "Every block of ISSRA has one deck under ``benches/blocks/``, and the corner is chosen when the deck",
        "runs. ``make block-read_path CORNER=fast`` runs the read path at ff, 1.32 V, 85 C in",
        "``build/blocks/read_path``, and you can override the corner's supply and temperature with ``VDD=`` and",
        "``TEMP=``. The make target fails when the deck fails, a measure fails or ngspice stops.",
        "",
        "``make crossings`` runs every deck once at each crossing of the specification's ranges that CI does",
        "not run: the processes ss, ff, sf and fs, each at 1.08 and 1.32 V and at 0 and 85 C. Each run has its",
        "own folder, ``build/crossings/BLOCK-PROCESS-VDD-TEMP``, and one ngspice thread. ``make -j N crossings``",
        "runs N of them at once, and one for each core when you give no ``-j``.",
        "",
        "A run passes when its deck prints PASS and every figure of its row, ngspice reports no error or failed",
        "measure, and the run reaches its end. A run that stops is a failure. The figures come from the",
        "schematic (leaf cells netlisted from xschem, with estimated wire loads) unless the view says",
        "extracted.",
        "",
        "Pass criteria",
        "-------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Passes when",
    ]
    for block in blocks:
        lines += [f"   * - {block}", f"     - {CRITERIA[block]}"]
    lines += [
        "",
        "The specification holds the mean hold SNM of 100 mismatch samples to 50 mV, and its goal the mean",
        "minus 4 sigma, so the nominal cell of the bitcell row must keep room above 50 mV for the spread.",
        "",
        "Results",
        "-------",
        "",
        f"``issra/crossings.py`` wrote this table on {when} from the logs of the last ``make crossings``.",
        f"{len(runs) - len(failed)} of {len(runs)} runs passed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Process",
        "     - VDD (V)",
        "     - Temperature (C)",
        "     - View",
        "     - Result",
        "     - Figures",
    ]
    for run in runs:
        lines += [
            f"   * - {run.block}",
            f"     - {run.process}",
            f"     - {run.vdd:.2f}",
            f"     - {run.temp:g}",
            f"     - {VIEWS.get(run.block, 'schematic')}",
            f"     - {result_text(run)}",
            f"     - {figure_text(run) or 'none'}",
        ]
    lines += ["", "Failures", "--------", ""]
    if failed:
        lines.append("These runs failed. Their logs are ``run.log`` in their folders.")
        lines.append("")
        lines += [f"- ``{run.name}``: {'; '.join(run.problems)}" for run in failed]
    else:
        lines.append("Every run passed.")
    return "\n".join(lines) + "\n"


def check(arguments):
    run = load_run(arguments.log, arguments.block)
    label = arguments.log.parent.name if arguments.block is None else arguments.block
    print(f"{label}: {result_text(run)}")
    if run.figures and not arguments.quiet:
        print(f"  {figure_text(run)}")
    return 0 if run.passed else 1


def write_table(arguments):
    print(f"reading {len(arguments.logs)} run logs")
    runs = [load_run(log) for log in arguments.logs]
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    arguments.out.write_text(table(runs, when))
    failed = [run for run in runs if not run.passed]
    for run in failed:
        print(f"failed {run.name}: {'; '.join(run.problems)}")
    print(f"wrote {arguments.out}: {len(runs) - len(failed)} of {len(runs)} runs passed")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="judge block deck runs and write the crossings table")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("check", help="judge one run log")
    one.add_argument("log", type=Path)
    one.add_argument("--block", help="block of a run folder that is not named BLOCK-PROCESS-VDD-TEMP")
    one.add_argument("--quiet", action="store_true", help="leave the figures out")
    many = commands.add_parser("table", help="write the table of every crossing")
    many.add_argument("logs", type=Path, nargs="+")
    many.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    return check(arguments) if arguments.command == "check" else write_table(arguments)


if __name__ == "__main__":
    raise SystemExit(main())

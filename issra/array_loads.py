# Write word line loads of the extracted array
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from issra.model_bench import logical_lines, size_ff, subcircuit

ROWS = range(16)
BYTES = (0, 1)

# The shared write timer's copy of a far-byte word line sets when the data latches reopen, so it is
# held within 5% of every far line. With the 1 um gap inside each column pair the copy is 20.5 fF,
# the edge rows' far lines, and the inner rows' far lines are 4.5% above it; the write decoder
# bench runs every row on its own extracted load and keeps a timer margin of 0.284 ns at fast.
TIMER_COPY_NET = "RWWL"
TIMER_TOLERANCE_PCT = 5.0


def word_line(row, byte):
    return f"wwl{row}_{byte}"


def capacitors(body):
    """(net, net, fF) of every capacitor in a subcircuit body, nets in lower case."""
    found = []
    for line in body[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            found.append((words[1].lower(), words[2].lower(), size_ff(words[3])))
    return found


def word_line_loads(text):
    """Every capacitor on each write word line of the extracted array, summed (fF), and the
    coupling between the two lines of each row, by row."""
    totals, pairs = defaultdict(float), defaultdict(float)
    lines = {word_line(row, byte): (row, byte) for row in ROWS for byte in BYTES}
    for first, second, value in capacitors(subcircuit(text, "issra_array")):
        for net in {first, second} & lines.keys():
            totals[lines[net]] += value
        if {first, second} in ({word_line(row, 0), word_line(row, 1)} for row in ROWS):
            pairs[lines[first][0]] += value
    missing = [word_line(*key) for key in lines.values() if not totals[key] > 0]
    missing += [f"the pair of row {row}" for row in ROWS if not pairs[row] > 0]
    if missing:
        raise SystemExit(f"the extracted array holds no capacitance on {', '.join(missing[:4])}")
    return dict(totals), dict(pairs)


def include_text(totals, pairs, source):
    lines = [f"* write word line loads of the drawn array, summed from the capacitors of {source}",
             "* c_wwlR_B is every capacitor on WWLR_B, and c_wwlR_pair the part of it between the two lines of row R"]
    for row in ROWS:
        lines.append(f".param c_wwl{row}_0={totals[row, 0]:.4f}f c_wwl{row}_1={totals[row, 1]:.4f}f "
                     f"c_wwl{row}_pair={pairs[row]:.4f}f")
    return "\n".join(lines) + "\n"


def timer_copy_ff(text):
    """The capacitor on the timer's copy of a far-byte word line in the write decoder's netlist (fF)."""
    found = [value for first, second, value in capacitors(["", *logical_lines(text)])
             if TIMER_COPY_NET.lower() in (first, second)]
    if len(found) != 1:
        raise SystemExit(f"the write decoder has {len(found)} capacitors on {TIMER_COPY_NET}, not one")
    return found[0]


def copy_errors_pct(copy_ff, totals):
    """How far the timer's copy stands from the lightest and the heaviest far-byte line (%)."""
    far = [totals[row, 1] for row in ROWS]
    return [(copy_ff - line) / line * 100 for line in (min(far), max(far))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the write word line loads of the extracted array")
    parser.add_argument("netlist", type=Path, help="extracted array netlist")
    parser.add_argument("--timer", type=Path, help="write decoder netlist, to compare its timer copy with the lines")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    # sum the loads and write the include
    totals, pairs = word_line_loads(arguments.netlist.read_text())
    arguments.out.write_text(include_text(totals, pairs, arguments.netlist.name))
    for byte, name in enumerate(("near", "far")):
        values = [totals[row, byte] for row in ROWS]
        print(f"{name} byte lines: {min(values):.2f} to {max(values):.2f} fF", flush=True)
    print(f"line pairs: {min(pairs.values()):.2f} to {max(pairs.values()):.2f} fF", flush=True)
    print(f"wrote {arguments.out}")

    # compare the timer's copy with the far lines
    if arguments.timer:
        copy = timer_copy_ff(arguments.timer.read_text())
        errors = copy_errors_pct(copy, totals)
        print(f"timer copy {copy:.2f} fF: {errors[0]:+.1f}% of the lightest far line, {errors[1]:+.1f}% of the heaviest")
        if max(abs(error) for error in errors) > TIMER_TOLERANCE_PCT:
            print(f"the timer copy is more than {TIMER_TOLERANCE_PCT:g}% from a far line")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env bash
# ISSRA sequencer Icarus benches
set -euo pipefail

usage="usage: bash benches/sequencer/run.sh bench|reset"
if [ $# -ne 1 ] || { [ "$1" != bench ] && [ "$1" != reset ]; }; then
    echo "$usage" >&2
    exit 2
fi
what=$1
out=${SIGNOFF_DIR:-build/work-seq}

die() {
    echo "error: $*" >&2
    exit 1
}

# check tools and inputs
for tool in iverilog vvp make; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in rtl/issra_sequencer.sv "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
            benches/sequencer/sequencer_tb.sv benches/sequencer/sequencer_reset_tb.sv; do
    [ -s "$file" ] || die "missing $file"
done
mkdir -p "$out"

# choose the sources of each bench
if [ "$what" = bench ]; then
    top=sequencer_tb
    sources=(benches/sequencer/sequencer_tb.sv rtl/issra_sequencer.sv)
    figure=failures
else
    echo "synthesising the sequencer (make -s sequencer)"
    make -s sequencer > "$out/reset.make.log" 2>&1 || { tail -n 20 "$out/reset.make.log" >&2; die "make sequencer failed"; }
    netlist=build/sequencer/issra_sequencer_syn.v
    [ -s "$netlist" ] || die "missing $netlist"

    # Rename the netlist's module, so that the RTL and the netlist elaborate side by side.
    sed 's/^module issra_sequencer(/module issra_sequencer_netlist(/' "$netlist" > "$out/issra_sequencer_netlist.v"
    [ "$(grep -c '^module issra_sequencer_netlist(' "$out/issra_sequencer_netlist.v")" = 1 ] \
        || die "no module issra_sequencer in $netlist"
    top=sequencer_reset_tb
    sources=(benches/sequencer/sequencer_reset_tb.sv rtl/issra_sequencer.sv "$out/issra_sequencer_netlist.v")
    figure=unknown_outputs
fi

# compile with the kit's cell models
echo "compiling $top with the kit's cell models"
log=$out/$what.compile.log
if ! iverilog -g2012 -o "$out/$what.vvp" -s "$top" "${sources[@]}" \
        "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$log" 2>&1; then
    cat "$log" >&2
    die "iverilog failed"
fi

# Icarus cannot time the kit's edge-sensitive ifnone paths and says so for each one.
# The benches run without delays, so only other messages are shown.
grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$log" >&2 || true

# run, then make sure the figure was printed
echo "running $top"
vvp -n "$out/$what.vvp" | tee "$out/$what.log"
grep -Eq "^$figure = [0-9]+$" "$out/$what.log" || die "$top printed no $figure figure"

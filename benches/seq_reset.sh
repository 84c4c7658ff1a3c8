#!/bin/sh
# Reset test of the sequencer in Icarus Verilog
set -eu

cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/seq_reset}"
mkdir -p "$work"
rm -f "$work/tb_seq_reset.vvp" "$work/tb_seq_reset.log"

# compile and run
iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_seq_reset.vvp" -s tb_seq_reset \
    rtl/tb_seq_reset.sv rtl/zt_sequencer.sv
vvp -n "$work/tb_seq_reset.vvp" > "$work/tb_seq_reset.log" 2>&1 || {
    cat "$work/tb_seq_reset.log" >&2
    echo "seq_reset: vvp failed" >&2
    exit 1
}

# vvp also exits 0 when the testbench stops early, so we insist on its last line.
if ! grep -q '^tb_seq_reset done$' "$work/tb_seq_reset.log" ||
    [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$work/tb_seq_reset.log")" -ne 1 ] ||
    [ "$(grep -c '^failures = [0-9][0-9]*$' "$work/tb_seq_reset.log")" -ne 1 ]; then
    cat "$work/tb_seq_reset.log" >&2
    echo "seq_reset: the testbench did not finish" >&2
    exit 1
fi

grep -v '^\(unknown_outputs\|failures\) = \|^tb_seq_reset done$\|\$finish called' "$work/tb_seq_reset.log" >&2 || true
grep '^unknown_outputs = ' "$work/tb_seq_reset.log"
grep '^failures = ' "$work/tb_seq_reset.log"

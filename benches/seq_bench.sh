#!/bin/sh
# Self-checking testbench of the sequencer around the analog model, in Icarus Verilog
set -eu

cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/seq_bench}"
model_dir="${ZT_MODEL_DIR:-model}"
mkdir -p "$work"
test -f "$model_dir/zt_analog.sv" || { echo "seq_bench: the analog model $model_dir/zt_analog.sv is missing" >&2; exit 1; }
rm -f "$work/tb_seq_bench.vvp" "$work/tb_seq_bench.log"

# compile and run
iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_seq_bench.vvp" -s tb_seq_bench \
    rtl/tb_seq_bench.sv rtl/zt_sequencer.sv "$model_dir/zt_analog.sv"
vvp -n "$work/tb_seq_bench.vvp" > "$work/tb_seq_bench.log" 2>&1 || {
    cat "$work/tb_seq_bench.log" >&2
    echo "seq_bench: vvp failed" >&2
    exit 1
}

# vvp also exits 0 when the testbench stops early, so we insist on its last line.
if ! grep -q '^tb_seq_bench done$' "$work/tb_seq_bench.log" ||
    [ "$(grep -c '^failures = [0-9][0-9]*$' "$work/tb_seq_bench.log")" -ne 1 ]; then
    cat "$work/tb_seq_bench.log" >&2
    echo "seq_bench: the testbench did not finish" >&2
    exit 1
fi

grep -v '^\(frames\|halves\|failures\) = \|^tb_seq_bench done$\|\$finish called' "$work/tb_seq_bench.log" >&2 || true
grep '^\(frames\|halves\|failures\) = ' "$work/tb_seq_bench.log"

#!/bin/sh
# Sequencer bench and reset test in Icarus
set -eu

build=${SIGNOFF_DIR:-build/tb}
sources="rtl/kulamp_seq.sv model/kulamp_model.sv tb/kulamp_seq_tb.sv tb/kulamp_seq_reset_tb.sv"
command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "error: Icarus Verilog is missing"; exit 1; }
for source in $sources; do
    [ -f "$source" ] || { echo "error: missing $source"; exit 1; }
done
mkdir -p "$build"
rm -f "$build"/kulamp_seq_*tb.vvp "$build"/kulamp_seq_*tb.log "$build"/kulamp_seq_*tb.status "$build/compile.log"

# Compile both benches before running either
echo "Compiling the sequencer bench and the reset test"
if ! iverilog -g2012 -Wall -o "$build/kulamp_seq_tb.vvp" \
        tb/kulamp_seq_tb.sv model/kulamp_model.sv rtl/kulamp_seq.sv > "$build/compile.log" 2>&1 \
    || ! iverilog -g2012 -Wall -o "$build/kulamp_seq_reset_tb.vvp" \
        tb/kulamp_seq_reset_tb.sv rtl/kulamp_seq.sv >> "$build/compile.log" 2>&1; then
    cat "$build/compile.log"
    echo "error: compilation failed"
    exit 1
fi

# Run one bench, showing its progress and holding back its figure
run() {
    name=$1
    echo "Running $name"
    { code=0; vvp -n "$build/$name.vvp" 2>&1 || code=$?; echo "$code" > "$build/$name.status"; } \
        | tee "$build/$name.log" | grep -v '^[a-z_]* = ' || true
    status=$(cat "$build/$name.status")
    [ "$status" = 0 ] || { echo "error: $name exited with $status"; exit 1; }
}

run kulamp_seq_tb
run kulamp_seq_reset_tb

# Print both figures once both benches have run
failures=$(python3 tb/bench_figure.py failures "$build/kulamp_seq_tb.log") || { echo "$failures"; exit 1; }
unknown_outputs=$(python3 tb/bench_figure.py unknown_outputs "$build/kulamp_seq_reset_tb.log") \
    || { echo "$unknown_outputs"; exit 1; }
echo "$failures"
echo "$unknown_outputs"

#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   controller benches in Verilator and Icarus
# ---------------------------------------------------------------------------
# Arguments are passed to every simulation as plusargs. The total number of
# failures is printed as "failures = N". A bench that cannot be built, stops
# early or prints no result makes the script exit non-zero. The model runs
# with the hand-set parameters of tests/cases/model.params, since these
# benches check the sequence and the data, not the analog figures.
set -euo pipefail

bench=tests/logic
work=${SIGNOFF_DIR:-build/logic}
plusargs=(+params=tests/cases/model.params "$@")
mkdir -p "$work"

model=model/lovtwin_model.sv
# The controller has no timescale of its own and takes the model's, which
# Verilator requires of a design where other modules carry one.
sources=("$model" rtl/clock_gate.sv rtl/read_ctrl.sv)

total=0

# Result line of one bench: failures added to the total
collect() {
    local simulator=$1 top=$2 log=$3 line
    grep '^FAIL' "$log" | head -n 5 | sed "s/^/$simulator $top: /" || true
    line=$(grep -E "^RESULT $top failures [0-9]+" "$log" | tail -n 1) || {
        echo "$simulator $top stopped before its result line; see $log" >&2
        tail -n 5 "$log" >&2
        exit 1
    }
    echo "$simulator ${line#RESULT }"
    total=$((total + $(awk '{print $4}' <<<"$line")))
}

# Run one simulation, with its log, and fail on a non-zero exit
simulate() {
    local log=$1
    shift
    if ! timeout 300 "$@" >"$log" 2>&1; then
        echo "simulation failed: $*; see $log" >&2
        tail -n 5 "$log" >&2
        exit 1
    fi
}

# Verilator
# The C++ is built unoptimised: the build costs far more than the run.
verilator --binary --timing -j 1 --Mdir "$work/verilator" --top-module read_tb -o read_tb \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    "${sources[@]}" "$bench/read_tb.sv" >"$work/verilator_build.log" 2>&1 || {
    echo "verilator could not build read_tb; see $work/verilator_build.log" >&2
    tail -n 5 "$work/verilator_build.log" >&2
    exit 1
}
simulate "$work/verilator_read_tb.log" "$work/verilator/read_tb" "${plusargs[@]}"
collect verilator read_tb "$work/verilator_read_tb.log"

# Icarus
for top in read_tb reset_tb; do
    iverilog -g2012 -s "$top" -o "$work/$top.vvp" "${sources[@]}" "$bench/$top.sv" \
        >"$work/icarus_build_$top.log" 2>&1 || {
        echo "iverilog could not build $top; see $work/icarus_build_$top.log" >&2
        tail -n 5 "$work/icarus_build_$top.log" >&2
        exit 1
    }
    simulate "$work/icarus_$top.log" vvp -n "$work/$top.vvp" "${plusargs[@]}"
    collect icarus "$top" "$work/icarus_$top.log"
done

echo "failures = $total"

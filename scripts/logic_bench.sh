#!/usr/bin/env bash
# Sequencer logic bench
set -u -o pipefail

cd "$(dirname "$0")/.."
work=build/logic
mkdir -p "$work"
status=0

# Build and run one testbench, streaming its output
run_bench() {
    local bench=$1
    local figure=$2
    local log=$work/$bench.log

    echo "logic: building $bench"
    if ! iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" \
            rtl/falrin_seq.sv "tests/logic/$bench.sv"; then
        echo "logic: $bench does not build"
        status=1
        return
    fi

    echo "logic: running $bench"
    if ! vvp -n "$work/$bench.vvp" | tee "$log"; then
        echo "logic: $bench did not run to its end"
        status=1
    fi

    if ! grep -q "^$figure = [0-9]*\$" "$log"; then
        echo "logic: $bench printed no $figure line"
        status=1
    fi
}

run_bench tb_falrin_seq failures
run_bench tb_falrin_seq_reset unknown_outputs

if [ "$status" -eq 0 ]; then
    echo "logic: done"
else
    echo "logic: bench broken"
fi
exit "$status"

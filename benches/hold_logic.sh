#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "hold_logic: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$SIGNOFF_DIR"

# compile around the model of the stage, run, forward the one figure line
run_bench() {
    local top=$1 source=$2 figure=$3
    local image="$SIGNOFF_DIR/$top.vvp"
    local log="$SIGNOFF_DIR/$top.log"
    local line

    if ! iverilog -g2012 -Wall -s "$top" -o "$image" "$source" \
        rtl/sc_gain_stage_model.sv rtl/hold_ctrl.sv; then
        echo "hold_logic: $top does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$image" >"$log" 2>&1; then
        echo "hold_logic: $top failed to run, see $log" >&2
        exit 1
    fi

    # exactly one line of the form "figure = count"
    line=$(grep -E "^$figure = [0-9]+\$" "$log" || true)
    if [ -z "$line" ] || [ "$(printf '%s\n' "$line" | wc -l)" -ne 1 ]; then
        echo "hold_logic: no single '$figure = N' line from $top, see $log" >&2
        exit 1
    fi
    grep '^FAIL' "$log" >&2 || true
    printf '%s\n' "$line"
}

run_bench hold_ctrl_tb tests/logic/hold_ctrl_tb.sv failures
run_bench hold_ctrl_reset_tb tests/logic/hold_ctrl_reset_tb.sv reset_unknowns

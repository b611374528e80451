#!/bin/sh
# ============================================================================
# run.sh  Sequencer testbench and reset test under Icarus
# ============================================================================

set -u
cd "$(dirname "$0")/../.."
work=build/logic
mkdir -p "$work"

failures=0
unknown_outputs=0
broken=0

# run NAME TOP [iverilog options]
run() {
    name=$1
    top=$2
    shift 2
    if ! iverilog -g2012 -s "$top" "$@" -o "$work/$name.vvp" \
            rtl/sequencer.sv tests/logic/sequencer_tb.sv tests/logic/reset_tb.sv; then
        echo "$name: compile failed"
        broken=$((broken + 1))
        return
    fi
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
    grep -E '^(FAIL|pass)|unknown output' "$work/$name.log" | sed "s/^/$name: /"
    found_failures=$(sed -n 's/^failures = //p' "$work/$name.log")
    found_unknown=$(sed -n 's/^unknown_outputs = //p' "$work/$name.log")
    if [ -z "$found_failures" ] || [ -z "$found_unknown" ]; then
        echo "$name: no result printed"
        broken=$((broken + 1))
        return
    fi
    failures=$((failures + found_failures))
    unknown_outputs=$((unknown_outputs + found_unknown))
}

# Product line, bench line, reset
run line_1024 sequencer_tb
run line_192  sequencer_tb -Psequencer_tb.COUNT_LENGTH=192 -Psequencer_tb.LINE_LENGTH=406
run reset     reset_tb

# A bench that cannot run counts as a failure and fails the command. Under
# signoff a failed check of a bench that ran is a figure for its rows, so the
# command fails on it only with --strict, as make test runs it.
failures=$((failures + broken))
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
[ "$broken" -eq 0 ] || exit 1
if [ "${1:-}" = "--strict" ]; then
    [ "$failures" -eq 0 ] && [ "$unknown_outputs" -eq 0 ]
fi

#!/bin/sh
# Runs maize_ctrl's Icarus testbenches (bench, reset, or both by default) and prints their figures.
set -eu

fail() {
    echo "run_logic.sh: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

run() {
    name=$1
    testbench=$2
    figure=$3
    program=$work/$name.vvp
    log=$work/$name.log

    for source in rtl/maize_ctrl.sv "$testbench"; do
        [ -f "$root/$source" ] || fail "$root/$source is missing"
    done

    # compile and simulate
    iverilog -g2012 -Wall -o "$program" "$root/rtl/maize_ctrl.sv" "$root/$testbench" \
        || fail "iverilog could not compile $testbench"
    if ! vvp -n "$program" >"$log" 2>&1; then
        cat "$log" >&2
        fail "the simulation of $testbench failed (log in $log)"
    fi

    # diagnostics to stderr, the figure alone to stdout
    grep -v "^$figure = " "$log" >&2 || true
    count=$(grep -c "^$figure = [0-9][0-9]*\$" "$log" || true)
    [ "$count" = 1 ] || fail "$log holds $count lines of '$figure = N', not one"
    grep "^$figure = " "$log"
}

[ $# -gt 0 ] || set -- bench reset
for test in "$@"; do
    case "$test" in
        bench) run bench rtl/maize_ctrl_tb.sv failures ;;
        reset) run reset rtl/maize_ctrl_reset_tb.sv unknown_outputs ;;
        *)
            echo "usage: sh rtl/run_logic.sh [bench] [reset]" >&2
            exit 2
            ;;
    esac
done

#!/bin/sh

root=$(cd "$(dirname "$0")/../.." && pwd) || exit 1
cd "$root" || exit 1
# signoff gives each run a folder of its own; by hand the run goes to build/logic/bench
build=${SIGNOFF_DIR:-$root/build/logic/bench}
mkdir -p "$build" || exit 1

# run_bench NAME FIGURE [ZERO...]: the bench prints FIGURE for signoff, and each ZERO
# count, which must be 0, to the log alone
run_bench() {
    name=$1
    figure=$2
    shift 2
    image=$build/$name.vvp
    log=$build/$name.log
    rm -f "$image" "$log"

    if ! iverilog -g2012 -Wall -o "$image" "tests/logic/$name.sv" logic/sequencer.sv; then
        echo "$name: compile failed" >&2
        return 1
    fi

    vvp -n "$image" >"$log" 2>&1
    status=$?
    if [ "$status" -ne 0 ]; then
        cat "$log" >&2
        echo "$name: simulation exited with status $status" >&2
        return 1
    fi

    # exactly one count line, else the run is not trusted
    found=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
    if [ "$found" -ne 1 ]; then
        cat "$log" >&2
        echo "$name: expected one '$figure = N' line, found $found" >&2
        return 1
    fi

    for zero in "$@"; do
        if [ "$(grep -c "^$zero = 0\$" "$log")" -ne 1 ]; then
            cat "$log" >&2
            echo "$name: expected one '$zero = 0' line" >&2
            return 1
        fi
    done

    grep -v "^$figure = " "$log" | grep -v '\$finish called' >&2
    grep "^$figure = " "$log"
}

run_bench sequencer_tb failures || exit 1
run_bench reset_tb unknown_outputs reset_word_errors || exit 1

# GATES AGAINST RTL
# The synthesized gates that the channel benches run (make logic) in ngspice, and the
# RTL in Icarus, under one stimulus; trace.py counts the samples where they differ.
gates=build/logic/sequencer_gates.spice
if [ ! -f "$gates" ]; then
    echo "gates: $gates is missing; run make logic" >&2
    exit 1
fi
rm -f "$build/gates_trace.dat" "$build/gates.log" "$build/trace_tb.log"
if ! (cd "$build" && ngspice -b "$root/tests/logic/gates.sp" >gates.log 2>&1) || grep -qi "error" "$build/gates.log"; then
    cat "$build/gates.log" >&2
    echo "gates: ngspice failed" >&2
    exit 1
fi
if ! iverilog -g2012 -Wall -o "$build/trace_tb.vvp" tests/logic/trace_tb.sv logic/sequencer.sv ||
   ! vvp -n "$build/trace_tb.vvp" >"$build/trace_tb.log" 2>&1; then
    cat "$build/trace_tb.log" >&2
    echo "gates: RTL trace failed" >&2
    exit 1
fi
python3 tests/logic/trace.py "$build/gates_trace.dat" "$build/trace_tb.log" || exit 1

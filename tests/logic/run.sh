#!/bin/sh

root=$(cd "$(dirname "$0")/../.." && pwd) || exit 1
cd "$root" || exit 1
build=build/logic
mkdir -p "$build" || exit 1

run_bench() {
    name=$1
    figure=$2
    image=$build/$name.vvp
    log=$build/$name.log
    rm -f "$image" "$log"

    if ! iverilog -g2012 -Wall -o "$image" "tests/logic/$name.sv" logic/sequencer.sv logic/sequencer_cosim.v; then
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

    grep -v "^$figure = " "$log" | grep -v '\$finish called' >&2
    grep "^$figure = " "$log"
}

run_bench sequencer_tb failures || exit 1
run_bench reset_tb unknown_outputs || exit 1

#!/bin/sh
# usage: sweeps/run.sh NAME BENCH signoff-sim-options...
name=$1
bench=$2
shift 2
mkdir -p build/sweeps || exit 1
signoff sim sweeps/sweeps.toml "$bench" --out "build/sweeps/$name" "$@" >"build/sweeps/$name.txt" 2>&1
status=$?
cat "build/sweeps/$name.txt"
exit $status

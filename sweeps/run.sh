#!/bin/sh
# usage: sweeps/run.sh NAME BENCH signoff-sim-options...
name=$1
bench=$2
shift 2
mkdir -p build/sweeps || exit 1
# the commit that the run simulates, for the tables of sweeps/table.py
head=$(git rev-parse --short HEAD) || exit 1
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
    head="$head with uncommitted changes"
fi
echo "$head" >"build/sweeps/$name.commit" || exit 1
signoff sim sweeps/sweeps.toml "$bench" --out "build/sweeps/$name" "$@" >"build/sweeps/$name.txt" 2>&1
status=$?
cat "build/sweeps/$name.txt"
exit $status

#!/bin/sh
set -eu

if [ $# -lt 3 ]; then
    echo "usage: $0 LIBRARY TOP SOURCE..." >&2
    exit 2
fi

library=$1
top=$2
shift 2

# ABSOLUTE SOURCES
sources=""
for source in "$@"; do
    if [ ! -f "$source" ]; then
        echo "$0: missing source $source" >&2
        exit 1
    fi
    sources="$sources $(cd "$(dirname "$source")" && pwd)/$(basename "$source")"
done

# FRESH WORK FOLDER
# vlnggen refuses to run beside a stale inputs.h, and it names its output
# after a .v source, so with .sv sources the library comes out as ".so".
library_dir=$(mkdir -p "$(dirname "$library")" && cd "$(dirname "$library")" && pwd)
work=$library_dir/${top}_vlnggen
rm -rf "$work" "$library"
mkdir -p "$work"

# BUILD
# vlnggen exits 0 even when Verilator fails, so the library itself is the
# only proof of a good build.
cd "$work"
ngspice -b vlnggen -- --top-module "$top" $sources > vlnggen.log 2>&1 || true
if grep -q '%Error' vlnggen.log || [ ! -f .so ]; then
    cat vlnggen.log >&2
    echo "$0: vlnggen did not build $library" >&2
    exit 1
fi
mv .so "$library_dir/$(basename "$library")"
echo "built $library"

#!/bin/sh
set -e
netlist=$(realpath "$1")
folder=$2
root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
rm -rf "$folder"
git clone -q "$root" "$folder"
cp "$netlist" "$folder/cells/tia.spice"
cd "$folder"
corner=${3:+--corner $3}
for bench in gain linearity current loop noise; do
    signoff sim signoff/tia.toml $bench $corner --schematic --samples 0 > $bench.out 2>&1 || true
done
cat gain.out linearity.out current.out loop.out noise.out

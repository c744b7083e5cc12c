#!/usr/bin/env bash
# One sizing attempt of the boost network: boost and settle benches on the extracted layout
#
#   bash studies/boost_network/attempt.sh FOLDER "key value ..." [finger_limit_um]
#
# Copies the tree (without build/ and .git/) into FOLDER, lets the given sizes override those
# of designs/sampler_0v7/sizes.tcl, builds the netlists and the layout there and runs
# `signoff sim` of both benches at every corner. Nothing is written in the tree itself.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${1:?folder}
sizes=${2:-}
fingers=${3:-}

rm -rf "$folder"
mkdir -p "$folder"
rsync -a --exclude build --exclude .git "$root/" "$folder/"
cd "$folder"
if [ -n "$sizes" ]; then
    printf 'array set ::size {%s}\n' "$sizes" >> designs/sampler_0v7/sizes.tcl
fi
if [ -n "$fingers" ]; then
    sed -i -E "s/^(    wmax +)[0-9.]+$/\1$fingers/" layout/sampler.tcl
fi

export HOME=${HOME:-$(mktemp -d)}
mkdir -p "$HOME/.xschem"
make netlist benches layout > make.out 2>&1
signoff sim signoff/sampler.toml boost > boost.txt 2>&1 &
signoff sim signoff/sampler.toml settle > settle.txt 2>&1 &
wait

# summary
{
    echo "sizes: ${sizes:-as committed}; PMOS finger limit: ${fingers:-as committed} um"
    grep -hE '^(boost|settle) ' boost.txt settle.txt
    for corner in tt fs_cold ss_cold ff_hot fs_hot sf_cold; do
        echo "$corner $(tclsh benches/boost.tcl build/signoff/sampler.sim.boost/spec/boost/$corner/boost.dat | grep 'least margins')"
    done
} > summary.txt
cat summary.txt

#!/usr/bin/env bash
# One sizing attempt of the boost network: boost on the schematic, boost and settle on the extracted layout
#
#   bash studies/boost_network/attempt.sh FOLDER "key value ..." [finger_limit_um]
#
# Copies the tree (without build/ and .git/, but with the device tables of build/tables) into
# FOLDER, sizes the design point there, lets the given sizes override those of
# build/sampler/sizes.tcl, builds the netlists and the layout and runs `signoff sim` of the
# benches at every corner. Nothing is written in the tree itself.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${1:?folder}
sizes=${2:-}
fingers=${3:-}

rm -rf "$folder"
mkdir -p "$folder/build"
rsync -a --exclude build --exclude .git "$root/" "$folder/"
if [ -d "$root/build/tables" ]; then
    cp -r "$root/build/tables" "$folder/build/"
fi
cd "$folder"
if [ -n "$fingers" ]; then
    sed -i -E "s/^(    finger_w_max +)[0-9.]+$/\1$fingers/" designs/sampler_0v7/design.tcl
fi

export HOME=${HOME:-$(mktemp -d)}
mkdir -p "$HOME/.xschem"
make sizes > make.out 2>&1
# The overrides go after the sized values, so that the netlists and the layout read them
if [ -n "$sizes" ]; then
    printf 'array set ::size {%s}\n' "$sizes" >> build/sampler/sizes.tcl
fi
make netlist benches layout >> make.out 2>&1

# A missed row makes signoff sim exit 1; its figures are still wanted
signoff sim signoff/sampler.toml boost --schematic > boost_schematic.txt 2>&1 || true
mv build/signoff/sampler.sim.boost boost_schematic
signoff sim signoff/sampler.toml boost > boost.txt 2>&1 &
signoff sim signoff/sampler.toml settle > settle.txt 2>&1 &
wait

# summary
{
    echo "sizes: ${sizes:-as sized}; PMOS finger limit: ${fingers:-as committed} um"
    grep -hE '^row ' boost_schematic.txt | sed 's/^/schematic /'
    grep -hE '^(boost|settle) |^row ' boost.txt settle.txt
    for corner in tt fs_cold ss_cold ff_hot fs_hot sf_cold; do
        echo "schematic $corner $(grep -h 'least margins' boost_schematic/spec/boost/$corner/post.log)"
        echo "extracted $corner $(grep -h 'least margins' build/signoff/sampler.sim.boost/spec/boost/$corner/post.log)"
    done
} > summary.txt
cat summary.txt

#!/usr/bin/env bash
# Build the controller's co-simulation library with ngspice's vlnggen
set -euo pipefail
out=$1
shift
work=$out/vlnggen
rm -rf "$work"
mkdir -p "$work"
cp "$@" "$work"/

# Build inside the work folder, where vlnggen leaves its objects
(cd "$work" && ngspice vlnggen $(for source in "$@"; do basename "$source"; done) > vlnggen.log 2>&1) || {
    cat "$work/vlnggen.log"; exit 1; }

# Keep the log free of the machine's folders
sed -i "s#$(pwd -P)/##g" "$work/vlnggen.log"

# Check the port order that the deck's d_cosim line relies on
expected=$'VL_DATA(16,code,12,0)\nVL_DATA(,out,19,0)'
actual=$(grep VL_DATA "$work/_obj_dir/outputs.h")
if [ "$actual" != "$expected" ] || [ "$(grep VL_DATA "$work/_obj_dir/inputs.h")" != "VL_DATA(8,in,4,0)" ]; then
    echo "vlnggen ordered the ports otherwise than the decks expect:"
    cat "$work/_obj_dir/inputs.h" "$work/_obj_dir/outputs.h"
    exit 1
fi
test -s "$work/.so" || { echo "vlnggen built no library"; cat "$work/vlnggen.log"; exit 1; }
cp "$work/.so" "$out/halis_cosim.so"
echo "built $out/halis_cosim.so"

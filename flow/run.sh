#!/usr/bin/env bash
# HALIS controller through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "$1")
orfs=(make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")
export TMPDIR=/tmp
mkdir -p "$run"

# Synthesis to filled layout
echo "flow: $(realpath --relative-to=. "$run"), log in flow.log there"
start=$(date +%s)
if ! "${orfs[@]}" > "$run/flow.log" 2>&1; then
    tail -20 "$run/flow.log" >&2
    echo "flow: failed, see $run/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Timing with one corner loaded at a time
results=$("${orfs[@]}" --no-print-directory print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
for corner in slow fast typical; do
    lib=$("${orfs[@]}" --no-print-directory print-${corner^^}_LIB_FILES | sed -n "s/^${corner^^}_LIB_FILES: //p")
    echo "flow: timing at the $corner corner ($(basename "$lib"))"
    RESULTS_DIR=$results CORNER_LIB=$lib SDF_FILE=$run/halis_ctrl_$corner.sdf \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$run/timing_$corner.log" 2>&1 || {
        echo "flow: timing at $corner failed, see $run/timing_$corner.log" >&2
        exit 1
    }
done

cp "$results/6_final.v" "$run/halis_ctrl.v"
cp "$results/6_final.spef" "$run/halis_ctrl.spef"
cp "$results/6_final.sdc" "$run/halis_ctrl.sdc"

# Drop the SDF's interconnects to cells that the netlist leaves out
# The routed netlist has no antenna diodes, but the SDFs are written from the database, which has them.
for sdf in "$run"/halis_ctrl_*.sdf; do
    awk 'NR == FNR { if ($1 ~ /^sky130_fd_sc_hd__/) { name = $2; sub(/^\\/, "", name); cells[name] = 1 }; next }
         $1 == "(INTERCONNECT" && index($3, ".") { cell = substr($3, 1, index($3, ".") - 1); gsub(/\\/, "", cell)
                                                   if (!(cell in cells)) next }
         { print }' "$run/halis_ctrl.v" "$sdf" > "$sdf.kept"
    mv "$sdf.kept" "$sdf"
done

# Keep the machine's folders out of the logs
find "$run" -type f \( -name '*.log' -o -name '*.rpt' -o -name '*.json' \) \
    -exec sed -i -e "s#$run/##g" -e "s#$run#.#g" -e "s#$root/##g" -e "s#$root#.#g" {} +
echo "flow: done in $(( $(date +%s) - start )) s"

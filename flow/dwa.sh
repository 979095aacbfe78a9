#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "dwa flow: error: $*" >&2
    exit 1
}

# SET-UP
[[ -f rtl/dwa.sv && -f flow/config.mk ]] || fail "run from the project root"
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME must name the OpenROAD flow's folder"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT must name the folder that holds the sky130A kit"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/dwa/base
reports=$work/reports/sky130hd/dwa/base
flow=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# FLOW
# make does not see a change to config.mk, so every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed (see $work/flow.log)"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# FIGURES
# Each check prints its figures as "name = number". A line of that form whose value is
# not a number stops the run.
figures=$work/figures.txt
: > "$figures"

read_figures() {
    local log=$1 prefix=$2 name value
    while read -r name value; do
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "unparsed figure '$name = $value' in $log"
        echo "$prefix$name $value" >> "$figures"
    done < <(sed -n 's/^\([a-z_0-9]\+\) = \(.*\)$/\1 \2/p' "$log")
}

run_check() {
    local script=$1 log=$2
    shift 2
    if ! env "$@" DWA_RESULTS="$results" DWA_REPORTS="$reports" DWA_SDC="$root/flow/dwa.sdc" \
        openroad -no_init -threads 2 -exit "$root/flow/$script" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "$script failed (see $log)"
    fi
}

minimum() {
    awk -v first="$1" -v second="$2" 'BEGIN { print (first + 0 <= second + 0) ? first : second }'
}

figure() {
    local value
    value=$(awk -v name="$1" '$1 == name { print $2 }' "$figures")
    [[ -n $value && $(wc -l <<< "$value") -eq 1 ]] || fail "no single figure $1"
    echo "$value"
}

# TIMING
# One corner is loaded at a time, with the Liberty files that the flow itself used.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" "print-$variable" | sed -n "s/^$variable: //p")
    [[ -n $liberty && -f $liberty ]] || fail "no Liberty file for the $corner corner"
    run_check timing.tcl "$work/timing_$corner.log" DWA_LIBERTY="$liberty"
    read_figures "$work/timing_$corner.log" "${corner}_"
done

# ROUTING
run_check route.tcl "$work/route.log"
read_figures "$work/route.log" ""

# REPORT
declare -A value
for name in slow_setup_slack_ns fast_setup_slack_ns slow_hold_slack_ns fast_hold_slack_ns \
        drc_violations antenna_violations cells cell_area_um2 die_area_um2; do
    value[$name]=$(figure "$name")
done
for name in drc_violations antenna_violations cells; do
    [[ ${value[$name]} =~ ^[0-9]+$ ]] || fail "$name is not a count: ${value[$name]}"
done

echo "setup_slack_ns = $(minimum "${value[slow_setup_slack_ns]}" "${value[fast_setup_slack_ns]}")"
echo "hold_slack_ns = $(minimum "${value[slow_hold_slack_ns]}" "${value[fast_hold_slack_ns]}")"
echo "route_violations = $((value[drc_violations] + value[antenna_violations]))"
for name in slow_setup_slack_ns fast_setup_slack_ns slow_hold_slack_ns fast_hold_slack_ns \
        drc_violations antenna_violations cells cell_area_um2 die_area_um2; do
    echo "$name = ${value[$name]}"
done

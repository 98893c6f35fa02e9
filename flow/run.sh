#!/usr/bin/env bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
results="$work/results/ihp-sg13g2/tusvel_ctrl/base"
logs="$work/logs/ihp-sg13g2/tusvel_ctrl/base"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# OpenROAD and KLayout keep settings under HOME, which CI may leave empty.
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME="$work/home"
    mkdir -p "$HOME"
fi

# The flow's own make must not join a caller's job server, or it runs more than two tools at once.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# FLOW
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/figures_*.txt
if ! orfs finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the OpenROAD flow stopped, see $work/flow.log"
fi

# ROUTING
violations="$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json")" || fail "no violation count in $logs/5_2_route.json"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "unreadable violation count '$violations'"

# TIMING
# Each corner is timed in a session of its own with only its Liberty loaded.
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    liberty="$(orfs -s "print-$variable" | sed -n "s/^$variable: *//p")"
    [ -n "$liberty" ] || fail "the platform gives no $variable"
    if ! CORNER="$corner" LIBERTY="$liberty" RESULTS="$results" SDC="$root/flow/constraint.sdc" \
        FIGURES="$work/figures_$corner.txt" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" >"$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "timing at the $corner corner failed, see $work/timing_$corner.log"
    fi
done

# FIGURES
# Every figure is read before any is printed, so a missing one leaves no partial list.
lines=("route_violations = $violations")
for entry in clock_period_ns:slow setup_slack_slow_ns:slow hold_slack_slow_ns:slow \
    setup_slack_fast_ns:fast hold_slack_fast_ns:fast; do
    name="${entry%%:*}"
    file="$work/figures_${entry##*:}.txt"
    value="$(sed -n "s/^$name = //p" "$file")"
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no figure $name in $file"
    lines+=("$name = $value")
done
printf '%s\n' "${lines[@]}"

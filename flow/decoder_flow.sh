#!/usr/bin/env bash
# ============================================================================
# decoder_flow.sh  Decoder through the stock flow, routing and slack
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

config=$root/flow/decoder/config.mk
design=sky130hd/hydrac_decoder/base
results=$work/results/$design
reports=$work/reports/$design
orfs=(make -s --no-print-directory -C "${FLOW_HOME:?FLOW_HOME is not set}"
      DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

# KLayout and Qt write their settings under HOME, which is empty in CI
export HOME=$work/home

# Yosys's abc can hang with TERM unset and a long TMPDIR
export TMPDIR=/tmp
export DECODER_SDC=$root/flow/decoder/constraint.sdc
export FLOW_RESULTS=$results
mkdir -p "$HOME"

fail() { echo "decoder_flow: $*" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# An earlier run in the same folder is removed, because the flow does not
# rebuild its stages when only the configuration has changed.
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/hydrac_decoder

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed-route DRC report"
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)

mkdir -p "$work/routing"
ROUTING_DIR=$work/routing openroad -exit -no_init flow/decoder/routing.tcl \
    > "$work/routing/routing.log" 2>&1 || fail "routing check failed"
antennas=$(awk '$1 == "count" && $2 == "antennas" { print $3 }' "$work/routing/routing.log")
unrouted=$(awk '$1 == "count" && $2 == "unrouted" { print $3 }' "$work/routing/routing.log")

# ----------------------------------------------------------------------------
# Slack, one corner at a time
# ----------------------------------------------------------------------------

# Each corner takes the Liberty view that the flow repaired against
setup=()
hold=()
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    lib=$("${orfs[@]}" "print-$key" | sed -n "s/^$key: //p")
    [[ -f $lib ]] || fail "no Liberty view for $corner"

    out=$work/timing/$corner
    mkdir -p "$out"
    CORNER_DIR=$out CORNER_LIB=$lib openroad -exit -no_init flow/decoder/timing.tcl \
        > "$out/timing.log" 2>&1 || fail "timing at $corner failed"
    setup+=("$(awk '$1 == "slack" && $2 == "setup" { print $3 }' "$out/timing.log")")
    hold+=("$(awk '$1 == "slack" && $2 == "hold" { print $3 }' "$out/timing.log")")
    echo "decoder_flow: $corner ($(basename "$lib" .lib)) setup ${setup[-1]:-none} ns, hold ${hold[-1]:-none} ns" >&2
done

# ----------------------------------------------------------------------------
# Power at the typical view
# ----------------------------------------------------------------------------

typical_lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[[ -f $typical_lib ]] || fail "no typical Liberty view"

out=$work/power
mkdir -p "$out"
POWER_DIR=$out POWER_LIB=$typical_lib openroad -exit -no_init flow/decoder/power.tcl \
    > "$out/power.log" 2>&1 || fail "power report failed, see $out/power.log"
power_w=$(awk '$1 == "power" && $2 == "total_w" { print $3 }' "$out/power.log")
echo "decoder_flow: typical ($(basename "$typical_lib" .lib)) power ${power_w:-none} W" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# A missing or unbounded number prints nothing, and the run fails
worst() {
    awk '$1 !~ /^-?[0-9]+(\.[0-9]+)?$/ || $1 > 1000 || $1 < -1000 { bad = 1 }
         NR == 1 || $1 < worst { worst = $1 }
         END { if (bad || NR == 0) exit 1; print worst }'
}

status=0
if [[ $antennas =~ ^[0-9]+$ && $unrouted =~ ^[0-9]+$ ]]; then
    echo "violations = $((drc + antennas + unrouted))"
else
    status=1
fi
if value=$(printf '%s\n' "${setup[@]}" | worst); then
    echo "setup_slack_ns = $value"
else
    status=1
fi
if value=$(printf '%s\n' "${hold[@]}" | worst); then
    echo "hold_slack_ns = $value"
else
    status=1
fi
if value=$(awk -v watts="$power_w" 'BEGIN {
        if (watts !~ /^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ || watts <= 0 || watts > 1) exit 1
        printf "%.4f\n", watts * 1000 }'); then
    echo "power_mw = $value"
else
    status=1
fi
exit $status

#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
[ -n "$run" ] || { echo "usage: flow/run.sh RUN_FOLDER, or set SIGNOFF_DIR" >&2; exit 2; }
mkdir -p "$run"
run=$(cd "$run" && pwd)

flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$run/results/sky130hd/sar_control/base
reports=$run/reports/sky130hd/sar_control/base

fail() { echo "flow: $*" >&2; exit 1; }

# STOCK FLOW
# A folder used before is cleared, because ORFS would keep stages whose config has changed.
# Two threads, so that CI can run the flow beside the other benches.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
if ! (cd "$run" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" PROJECT_ROOT="$root" NUM_CORES=2 finish) > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    fail "ORFS stopped, see $run/flow.log"
fi

# ROUTING DRC
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no routing DRC report $drc"
drc_count=$(grep -c "violation type" "$drc" || true)

# TIMING
# Each view in a session of its own. Both slow views are timed, because at 1.60 V the cold one has
# the slower flops and the hot one the slower inverters.
declare -A view_lib=([slow]=ss_n40C_1v60 [hot]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A setup hold dac_delay
antenna_count=
for view in slow hot fast; do
    log=$run/sta_$view.log
    FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_VIEW=$view FLOW_SDC=$root/flow/constraints.sdc \
        FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__${view_lib[$view]}.lib \
        FLOW_ANTENNAS=$([ $view = slow ] && echo 1 || echo 0) \
        openroad -no_splash -no_init -threads 2 -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at $view failed, see $log"; }
    setup[$view]=$(sed -n 's/^setup_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    hold[$view]=$(sed -n 's/^hold_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    [ -n "${setup[$view]}" ] && [ -n "${hold[$view]}" ] || fail "no slack read from $log"
    if [ $view != fast ]; then
        dac_delay[$view]=$(sed -n 's/^dac_delay_ns \([0-9][0-9.]*\)$/\1/p' "$log")
        [ -n "${dac_delay[$view]}" ] || fail "no DAC line delay read from $log"
    fi
    if [ $view = slow ]; then
        antenna_count=$(sed -n 's/^antenna_nets \([0-9][0-9]*\)$/\1/p' "$log")
        [ -n "$antenna_count" ] || fail "no antenna count read from $log"
    fi
done

# FIGURES
setup_slack=$(printf "%s\n%s\n" "${setup[slow]}" "${setup[hot]}" | sort -g | head -n 1)
echo "violations = $((drc_count + antenna_count))"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = ${hold[fast]}"
printf "%s\n%s\n" "${dac_delay[slow]}" "${dac_delay[hot]}" | sort -g | tail -n 1 | sed 's/^/dac_delay_ns = /'

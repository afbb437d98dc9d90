#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
if [[ ! -f "$root/rtl/lw_seq.sv" || ! -f "$root/flow/config.mk" ]]; then
  echo "run_flow.sh: start it from the project's root" >&2
  exit 1
fi
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run_flow.sh: FLOW_HOME does not hold the flow" >&2
  exit 1
fi
for tool in make yosys openroad sta klayout; do
  command -v "$tool" > /dev/null || { echo "run_flow.sh: $tool is missing" >&2; exit 1; }
done

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# the flow runs from the work folder, so nothing is written under FLOW_HOME
export PYTHONDONTWRITEBYTECODE=1
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish drc > "$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/lw_seq/base
reports=$work/reports/ihp-sg13g2/lw_seq/base
logs=$work/logs/ihp-sg13g2/lw_seq/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_NETLIST=$results/6_final.v \
       FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/constraint.sdc \
       FLOW_RESULT=$work/timing_$corner.txt \
       sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 10 "$work/sta_$corner.log" >&2
    echo "run_flow.sh: timing at $corner failed" >&2
    exit 1
  fi
done

python3 -m flow.figures \
  --route-metrics "$logs/5_2_route.json" \
  --route-report "$reports/5_route_drc.rpt" \
  --layout-report "$reports/6_drc.lyrdb" \
  --timing "$work/timing_slow.txt" --timing "$work/timing_fast.txt"
echo "flow: $((SECONDS - start)) s in $work"

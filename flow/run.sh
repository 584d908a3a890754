#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# keep the tools' own files in the work folder
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime
mkdir -p "$HOME" "$XDG_RUNTIME_DIR"
chmod 700 "$XDG_RUNTIME_DIR"

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# stock flow through final
if ! make -C "$flow_home" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi
results=$work/results/ihp-sg13g2/bantel_ctrl/base
logs=$work/logs/ihp-sg13g2/bantel_ctrl/base

# one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$project/flow/bantel_ctrl.sdc \
    sta -no_init -no_splash -exit "$project/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "sta failed at $corner, see $work/sta_$corner.log"
  slack=$(awk '$1 == "worst_slack_ns" { print $2 }' "$work/sta_$corner.log")
  [[ $slack =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || fail "no slack at $corner"
  printf 'slack_%s_ns = %.4f\n' "$corner" "$slack"
done

# routing and antenna violations from detailed routing
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"]
      + metrics["detailedroute__antenna__violating__nets"])
PY
) || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "bad violation count: $violations"
echo "violations = $violations"

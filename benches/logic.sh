#!/bin/sh
# compile and run one of the controller's Icarus benches in the run's own folder
set -eu
bench=$1
folder=${SIGNOFF_DIR:-build/logic/$bench}
mkdir -p "$folder"
# the controller's bench runs the model with the block figures of tt, 27 C (make records)
parameters=
[ "$bench" = ctrl_bench ] && parameters=benches/ctrl_parameters.sv
iverilog -g2012 -o "$folder/$bench.vvp" rtl/bantel_ctrl.sv model/bantel.sv "benches/$bench.sv" $parameters
vvp -n "$folder/$bench.vvp" > "$folder/$bench.log"
cat "$folder/$bench.log"

# a run that printed no result has failed, whatever vvp returned
grep -q -E '^(failures|unknown_outputs) = [0-9]+$' "$folder/$bench.log" || {
  echo "$bench: no result" >&2
  exit 1
}

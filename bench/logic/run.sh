#!/bin/bash
# Encoder logic bench and reset test in Icarus Verilog
#   bench/logic/run.sh [PARAMS]   PARAMS, or $PUNDEL_PARAMS, is the model's parameter file
set -euo pipefail

params=${1:-${PUNDEL_PARAMS:-}}
folder=${SIGNOFF_DIR:-build/logic}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}

plusargs=()
if [ -n "$params" ]; then
  if [ ! -f "$params" ]; then
    echo "no model parameters at $params" >&2
    exit 1
  fi
  plusargs=("+pundel_params=$(realpath "$params")")
fi

mkdir -p "$folder"
"$iverilog" -g2012 -Wall -s logic_tb -o "$folder/logic_tb.vvp" \
  bench/logic/logic_tb.sv bench/logic/encoder_tb.sv model/pundel_model.sv rtl/pundel_encoder.sv

# vvp exits 0 after $finish, so an early stop shows as missing figures.
"$vvp" -n "$folder/logic_tb.vvp" "${plusargs[@]}"

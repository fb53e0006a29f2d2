#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/decimator}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/decimator_bench.vvp" -s decimator_bench \
  verif/decimator_bench.sv model/modulator_model.sv rtl/decimator.sv
nominal=$(PYTHONPATH=python python3 -m holvex.model)
vvp -n "$out/decimator_bench.vvp" $nominal

#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -I model -o "$out/logic.vvp" \
  model/hoswake.sv rtl/pgood_ctrl.sv benches/logic_tb.sv
iverilog -g2012 -Wall -o "$out/reset.vvp" rtl/pgood_ctrl.sv benches/reset_tb.sv

vvp -n "$out/logic.vvp"
vvp -n "$out/reset.vvp"

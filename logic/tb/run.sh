#!/usr/bin/env bash
# self-checking bench and reset test of narzcd_ctrl in Icarus, with the kit's clock-gate model
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
kit=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
flags=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=#1)

iverilog "${flags[@]}" -s narzcd_ctrl_tb -o "$work/narzcd_ctrl_tb.vvp" \
  logic/narzcd_ctrl.sv logic/tb/narzcd_model.sv logic/tb/narzcd_ctrl_tb.sv "${kit[@]}"
iverilog "${flags[@]}" -s narzcd_ctrl_reset_tb -o "$work/narzcd_ctrl_reset_tb.vvp" \
  logic/narzcd_ctrl.sv logic/tb/narzcd_ctrl_reset_tb.sv "${kit[@]}"

cd "$work"
vvp -n narzcd_ctrl_tb.vvp "$@"
vvp -n narzcd_ctrl_reset_tb.vvp

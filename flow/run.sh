#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run"/{logs,objects,reports,results,home,idle.vcd,idle.vvp}
# the tools keep their settings here, not in the caller's home
export HOME=$run/home
mkdir -p "$HOME"
cd "$run"

# the flow is a build of its own: a calling make's jobs and keep-going flags break its order
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)
results=$run/results/sky130hd/narzcd_ctrl/base
fail() { echo "flow: $1" >&2; exit 1; }

"${orfs[@]}" finish >flow.log 2>&1 || { tail -n 20 flow.log >&2; fail "the flow failed, see $run/flow.log"; }
for f in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
  [[ -s $results/$f ]] || fail "no $f"
done

# the routed netlist in Icarus with the kit's models: reset, a write, then 1000 idle cycles at 50 MHz in idle.vcd
cat >idle_tb.v <<'TB'
`timescale 1ns / 1ps
module idle_tb;
  reg clk = 1'b0, rst_n = 1'b0, we = 1'b0;
  reg [1:0] range = 2'd0, hyst = 2'd0;
  wire fast, dcm, ready, cfg_error;
  wire [1:0] hys;
  narzcd_ctrl dut (.clk(clk), .rst_n(rst_n), .we(we), .range(range), .hyst(hyst),
                   .fast(fast), .dcm(dcm), .hys(hys), .ready(ready), .cfg_error(cfg_error));
  always #10 clk = ~clk;
  initial begin
    #25 rst_n = 1'b1;
    wait (ready === 1'b1);
    @(negedge clk) {we, range, hyst} = {1'b1, 2'd2, 2'd3};
    @(negedge clk) we = 1'b0;
    wait (ready === 1'b0);
    wait (ready === 1'b1);
    repeat (4) @(negedge clk);
    $dumpfile("idle.vcd");
    $dumpvars(0, dut);
    repeat (1000) @(negedge clk);
    if ({fast, dcm, hys, ready, cfg_error} !== 6'b011110) $fatal(1, "idle_tb: not idle in the discontinuous range, code 3");
    $display("idle_tb: idle from %0d ns to %0d ns", $time - 20000, $time);
    $finish;
  end
  initial #100000 $fatal(1, "idle_tb: ready did not rise");
endmodule
TB
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s idle_tb -o idle.vvp idle_tb.v "$results/6_final.v" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" >sim.log 2>&1 || fail "the idle bench does not compile, see $run/sim.log"
vvp -n idle.vvp >>sim.log 2>&1 || fail "the idle simulation failed, see $run/sim.log"
grep -q '^idle_tb: idle from' sim.log || fail "the idle simulation did not reach the idle state, see $run/sim.log"

"${orfs[@]}" narzcd-report NARZCD_VCD="$run/idle.vcd" NARZCD_VCD_SCOPE=idle_tb/dut >report.log 2>&1 \
  || { tail -n 20 report.log >&2; fail "the report failed, see $run/report.log"; }
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$run/logs/sky130hd/narzcd_ctrl/base/5_2_route.json") || fail "no detailed-routing violation count"
figures=$(grep -E '^(setup_slack|hold_slack)_(slow|fast)_ns = |^idle_current_ua = ' report.log; echo "route_violations = $violations")
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations idle_current_ua; do
  [[ $(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" <<<"$figures") == 1 ]] || fail "no readable figure $name"
done
echo "$figures"

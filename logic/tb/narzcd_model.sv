`timescale 1ns / 1ps

// behavioural narzcd: trip points of each range and code, OUT not valid while the macro settles
module narzcd_model #(
    parameter real SETTLE_NS = 1500.0
) (
    input  logic fast,
    input  logic dcm,
    input  logic hys1,
    input  logic hys0,
    input  real  input_mv,
    output logic out
);

  logic decision = 1'b0;
  logic settled = 1'b0;
  realtime last_change = 0.0;

  // systematic rising trip points and hysteresis steps at tt, extracted core
  function automatic real rise_mv(input logic fast, input logic dcm);
    if (dcm) return 0.20;
    else if (fast) return 0.05;
    else return 0.10;
  endfunction

  function automatic real step_mv(input logic dcm, input logic [1:0] code);
    if (!dcm) return 0.0;
    case (code)
      2'd1: return 5.07;
      2'd2: return 10.78;
      2'd3: return 16.66;
      default: return 0.0;
    endcase
  endfunction

  always @(fast, dcm, hys1, hys0) begin
    last_change = $realtime;
    settled = 1'b0;
  end

  always @(fast, dcm, hys1, hys0, input_mv) begin
    if (!decision && input_mv > rise_mv(fast, dcm)) decision = 1'b1;
    else if (decision && input_mv < rise_mv(fast, dcm) - step_mv(dcm, {hys1, hys0})) decision = 1'b0;
  end

  // a change of any static pin restarts the settling window
  always begin
    wait (!settled);
    while ($realtime < last_change + SETTLE_NS) #(last_change + SETTLE_NS - $realtime);
    settled = 1'b1;
  end

  assign out = settled ? decision : 1'bx;

endmodule

`timescale 1ns / 1ps

module narzcd_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] range,
    input  logic [1:0] hyst,
    output logic       fast,
    output logic       dcm,
    output logic [1:0] hys,
    output logic       ready,
    output logic       cfg_error
);

  localparam logic [1:0] RANGE_LOW = 2'd0;
  localparam logic [1:0] RANGE_FAST = 2'd1;
  localparam logic [1:0] RANGE_DCM = 2'd2;
  localparam logic [1:0] RANGE_RESERVED = 2'd3;

  logic [1:0] sync;
  logic       released;
  logic       main_clk;
  logic       sync_clk;
  logic [6:0] count;
  logic       accept;

  assign released = sync[1];
  assign accept = we && (range != RANGE_RESERVED);

  // one gate on the free-running clock, so that an idle block toggles a single clock pin
  sky130_fd_sc_hd__dlclkp_1 main_gate (
      .CLK (clk),
      .GATE(we | ~ready),
      .GCLK(main_clk)
  );

  // the synchroniser's gate hangs off the main one and closes at release
  sky130_fd_sc_hd__dlclkp_1 sync_gate (
      .CLK (main_clk),
      .GATE(~released),
      .GCLK(sync_clk)
  );

  // reset synchroniser
  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  // code register
  always_ff @(posedge main_clk or negedge released)
    if (!released) begin
      fast <= 1'b0;
      dcm  <= 1'b0;
      hys  <= 2'b00;
    end else if (accept) begin
      fast <= (range == RANGE_FAST);
      dcm  <= (range == RANGE_DCM);
      hys  <= (range == RANGE_DCM) ? hyst : 2'b00;
    end

  always_ff @(posedge main_clk or negedge released)
    if (!released) cfg_error <= 1'b0;
    else if (we) cfg_error <= !accept;

  // settling counter: ready rises on the 128th edge after release or the last accepted write
  always_ff @(posedge main_clk or negedge released)
    if (!released) begin
      count <= 7'd0;
      ready <= 1'b0;
    end else if (accept) begin
      count <= 7'd0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 7'd1;
      ready <= (count == 7'd127);
    end

endmodule

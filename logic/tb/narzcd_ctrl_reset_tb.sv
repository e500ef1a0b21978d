`timescale 1ns / 1ps

// one power-up: inputs unknown, then random around an asynchronous reset
module reset_trial #(
    parameter int SEED = 1
) (
    output int unknowns
);

  localparam real PERIOD_NS = 20.0;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       we = 1'bx;
  logic [1:0] range = 2'bxx;
  logic [1:0] hyst = 2'bxx;
  logic       fast, dcm, ready, cfg_error;
  logic [1:0] hys;
  logic       asserted = 1'b0;
  logic [5:0] seen_unknown = '0;

  // every output counts as unknown until the trial has run to its end
  initial unknowns = 6;

  narzcd_ctrl dut (.*);

  // every output bit, on every change and every nanosecond once reset is asserted
  wire [5:0] outputs = {fast, dcm, hys, ready, cfg_error};

  always @(outputs, asserted) if (asserted) seen_unknown = seen_unknown | unknown_bits(outputs);

  always #1 if (asserted) seen_unknown = seen_unknown | unknown_bits(outputs);

  function automatic logic [5:0] unknown_bits(input logic [5:0] value);
    for (int i = 0; i < 6; i++) unknown_bits[i] = $isunknown(value[i]);
  endfunction

  function automatic logic random_or_unknown();
    case ($urandom_range(0, 2))
      0: return 1'bx;
      1: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  task automatic wander(input int changes);
    repeat (changes) begin
      clk = random_or_unknown();
      we = random_or_unknown();
      range = {random_or_unknown(), random_or_unknown()};
      hyst = {random_or_unknown(), random_or_unknown()};
      #($urandom_range(1, 15));
    end
  endtask

  initial begin
    int seed;
    seed = SEED;
    void'($urandom(seed));

    // unknown inputs at power-up, then a clock and inputs that wander through x
    #($urandom_range(5, 50));
    wander($urandom_range(4, 20));

    // reset asserted at a random moment, inputs still unknown or random
    rst_n = 1'b0;
    #0.5 asserted = 1'b1;
    wander($urandom_range(2, 12));

    // a clean clock while reset is held, then release with random register-file traffic
    clk = 1'b0;
    we = 1'b0;
    range = $urandom;
    hyst = $urandom;
    repeat (3) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
    #($urandom_range(1, 9)) rst_n = 1'b1;
    repeat (400) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #2;
      we = ($urandom_range(0, 15) == 0);
      range = $urandom;
      hyst = $urandom;
      #(PERIOD_NS / 2 - 2) clk = 1'b0;
    end
    unknowns = $countones(seen_unknown);
  end

endmodule

module narzcd_ctrl_reset_tb;

  localparam int TRIALS = 32;
  int unknowns[TRIALS];

  for (genvar trial = 0; trial < TRIALS; trial++) begin : trials
    reset_trial #(.SEED(1000 + 7 * trial)) run (.unknowns(unknowns[trial]));
  end

  initial begin
    int total;
    #20000;
    total = 0;
    for (int trial = 0; trial < TRIALS; trial++) begin
      if (unknowns[trial] > 0) $display("trial %0d: %0d outputs unknown after reset", trial, unknowns[trial]);
      total += unknowns[trial];
    end
    $display("unknowns = %0d", total);
    $finish;
  end

endmodule

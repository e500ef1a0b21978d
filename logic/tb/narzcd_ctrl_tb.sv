`timescale 1ns / 1ps

module narzcd_ctrl_tb;

  localparam real PERIOD_NS = 20.0;
  // the range_change bench's worst settling is 1.27 us (ss_hot, fast to discontinuous)
  localparam real SETTLE_NS = 1500.0;
  localparam int READY_CYCLES = 128;
  localparam int SEED = 20261223;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       we = 1'b0;
  logic [1:0] range = 2'd0;
  logic [1:0] hyst = 2'd0;
  logic       fast, dcm, ready, cfg_error;
  logic [1:0] hys;
  logic       out;
  real        input_mv = -20.0;

  narzcd_ctrl dut (.*);

  narzcd_model #(.SETTLE_NS(SETTLE_NS)) macro (
      .fast(fast),
      .dcm(dcm),
      .hys1(hys[1]),
      .hys0(hys[0]),
      .input_mv(input_mv),
      .out(out)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // reference register on the free-running clock
  logic [1:0] ref_sync;
  logic       ref_released;
  logic       ref_fast, ref_dcm, ref_error;
  logic [1:0] ref_hys;
  int         ref_cycles;
  logic       ref_ready;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) ref_sync <= 2'b00;
    else ref_sync <= {ref_sync[0], 1'b1};

  assign ref_released = ref_sync[1];

  always @(posedge clk or negedge ref_released)
    if (!ref_released) begin
      ref_fast   <= 1'b0;
      ref_dcm    <= 1'b0;
      ref_hys    <= 2'b00;
      ref_error  <= 1'b0;
      ref_cycles <= 0;
    end else if (we && range == 2'd3) begin
      ref_error  <= 1'b1;
      ref_cycles <= (ref_cycles < READY_CYCLES) ? ref_cycles + 1 : ref_cycles;
    end else if (we) begin
      ref_fast   <= (range == 2'd1);
      ref_dcm    <= (range == 2'd2);
      ref_hys    <= (range == 2'd2) ? hyst : 2'b00;
      ref_error  <= 1'b0;
      ref_cycles <= 0;
    end else begin
      ref_cycles <= (ref_cycles < READY_CYCLES) ? ref_cycles + 1 : ref_cycles;
    end

  assign ref_ready = ref_released && (ref_cycles >= READY_CYCLES);

  // the decision that a settled macro gives for the reference setting
  logic ref_decision = 1'b0;
  real  ref_rise, ref_fall;

  always @* begin
    ref_rise = ref_dcm ? 0.20 : (ref_fast ? 0.05 : 0.10);
    case ({ref_dcm, ref_hys})
      3'b101:  ref_fall = ref_rise - 5.07;
      3'b110:  ref_fall = ref_rise - 10.78;
      3'b111:  ref_fall = ref_rise - 16.66;
      default: ref_fall = ref_rise;
    endcase
  end

  always @(input_mv, ref_rise, ref_fall) begin
    if (!ref_decision && input_mv > ref_rise) ref_decision = 1'b1;
    else if (ref_decision && input_mv < ref_fall) ref_decision = 1'b0;
  end

  // triangle input of +-30 mV, 0.4 mV a cycle, so OUT toggles within every hold
  real slope_mv = 0.4;
  always @(posedge clk) begin
    #1;
    if (input_mv + slope_mv > 30.0 || input_mv + slope_mv < -30.0) slope_mv = -slope_mv;
    input_mv = input_mv + slope_mv;
  end

  // checks in the middle of every cycle
  int failures = 0;
  int cycles = 0;
  int out_checks[3];
  logic last_out_checked[3];
  int out_toggles[3];

  always @(negedge clk) begin
    bit bad;
    int index;
    cycles++;
    bad = 1'b0;
    if (fast !== ref_fast || dcm !== ref_dcm || hys !== ref_hys) bad = 1'b1;
    if (ready !== ref_ready || cfg_error !== ref_error) bad = 1'b1;
    if (ready === 1'b1 && out !== ref_decision) bad = 1'b1;
    if (bad) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0.1f ns: fast %b/%b dcm %b/%b hys %b/%b ready %b/%b cfg_error %b/%b out %b/%b",
                 $realtime, fast, ref_fast, dcm, ref_dcm, hys, ref_hys, ready, ref_ready,
                 cfg_error, ref_error, out, ref_decision);
    end
    if (ready === 1'b1) begin
      index = ref_dcm ? 2 : (ref_fast ? 1 : 0);
      if (out_checks[index] > 0 && out !== last_out_checked[index]) out_toggles[index]++;
      last_out_checked[index] = out;
      out_checks[index]++;
    end
  end

  // coverage
  bit [15:0] codes_written = '0;
  int writes_during_count = 0;
  int writes_in_force = 0;
  int reserved_during_count = 0;
  int reserved_while_ready = 0;
  int back_to_back = 0;
  int resets_during_count = 0;
  int ready_rises = 0;
  logic we_last = 1'b0;

  always @(posedge clk) begin
    if (ref_released && we) begin
      codes_written[{range, hyst}] = 1'b1;
      if (range == 2'd3 && ref_ready) reserved_while_ready++;
      if (range == 2'd3 && !ref_ready && ref_cycles > 0) reserved_during_count++;
      if (range != 2'd3 && !ref_ready && ref_cycles > 0) writes_during_count++;
      if (range != 2'd3 && ref_ready && ref_fast == (range == 2'd1) && ref_dcm == (range == 2'd2)
          && ref_hys == ((range == 2'd2) ? hyst : 2'b00))
        writes_in_force++;
      if (we_last) back_to_back++;
    end
    we_last = ref_released && we;
  end

  always @(posedge ready) ready_rises++;

  // stimulus in the register file's clock domain, just after an edge
  task automatic idle(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic write(input logic [1:0] new_range, input logic [1:0] new_hyst);
    we = 1'b1;
    range = new_range;
    hyst = new_hyst;
    @(posedge clk);
    #2;
    we = 1'b0;
    range = $urandom;
    hyst = $urandom;
  endtask

  task automatic hold_ready(input int extra);
    while (ready !== 1'b1) idle(1);
    idle(extra);
  endtask

  task automatic reset_pulse(input real assert_after_ns, input int cycles_low);
    #(assert_after_ns);
    rst_n = 1'b0;
    if (ref_cycles > 0 && !ref_ready) resets_during_count++;
    repeat (cycles_low) @(posedge clk);
    #13;
    rst_n = 1'b1;
  endtask

  initial begin
    int seed;
    int gap;
    seed = SEED;
    void'($urandom(seed));
    if ($test$plusargs("vcd")) begin
      $dumpfile("narzcd_ctrl_tb.vcd");
      $dumpvars(1, narzcd_ctrl_tb);
      $dumpvars(1, narzcd_ctrl_tb.dut);
    end

    // power-up reset, released between edges
    idle(5);
    #3 rst_n = 1'b1;
    hold_ready(100);

    // every code, each held past ready
    for (int r = 0; r < 4; r++)
      for (int h = 0; h < 4; h++) begin
        write(r[1:0], h[1:0]);
        idle(READY_CYCLES + 200);
      end

    // the setting in force written again
    write(2'd2, 2'd1);
    hold_ready(50);
    write(2'd2, 2'd1);
    idle(60);
    write(2'd2, 2'd1);
    hold_ready(50);

    // writes during a count, at its start, middle and last cycle
    write(2'd1, 2'd0);
    idle(1);
    write(2'd2, 2'd3);
    idle(64);
    write(2'd0, 2'd2);
    idle(READY_CYCLES - 2);
    write(2'd2, 2'd2);
    idle(READY_CYCLES - 1);
    write(2'd1, 2'd1);
    hold_ready(50);

    // reserved code while ready, during a count, then cleared by an accepted write
    write(2'd3, 2'd2);
    idle(20);
    write(2'd2, 2'd0);
    idle(30);
    write(2'd3, 2'd1);
    idle(30);
    write(2'd3, 2'd3);
    hold_ready(20);
    write(2'd0, 2'd0);
    hold_ready(20);

    // back-to-back writes, then a strobe held for ten cycles
    we = 1'b1;
    range = 2'd1;
    hyst = 2'd0;
    idle(1);
    range = 2'd2;
    hyst = 2'd3;
    idle(1);
    range = 2'd3;
    idle(1);
    range = 2'd0;
    idle(1);
    we = 1'b0;
    hold_ready(20);
    we = 1'b1;
    range = 2'd2;
    hyst = 2'd2;
    idle(10);
    we = 1'b0;
    hold_ready(20);

    // reset in the middle of a count, and while idle
    write(2'd1, 2'd0);
    idle(50);
    reset_pulse(7.0, 3);
    hold_ready(40);
    write(2'd2, 2'd1);
    idle(127);
    reset_pulse(11.0, 1);
    hold_ready(40);
    reset_pulse(4.0, 2);
    hold_ready(40);

    // random writes and resets
    repeat (300) begin
      gap = $urandom_range(0, 3) == 0 ? $urandom_range(0, 4) : $urandom_range(5, 300);
      idle(gap);
      if ($urandom_range(0, 40) == 0) reset_pulse($urandom_range(1, 17), $urandom_range(1, 4));
      else write($urandom, $urandom);
    end
    hold_ready(200);

    if (codes_written != 16'hffff) begin
      failures++;
      $display("coverage: codes written %b", codes_written);
    end
    if (writes_during_count == 0 || writes_in_force == 0 || reserved_during_count == 0
        || reserved_while_ready == 0 || back_to_back == 0 || resets_during_count == 0) begin
      failures++;
      $display("coverage: a sequence was not reached");
    end
    for (int i = 0; i < 3; i++)
      if (out_toggles[i] < 2) begin
        failures++;
        $display("coverage: OUT did not toggle while ready in range %0d", i);
      end

    $display("coverage: %0d cycles, %0d writes during a count, %0d of the setting in force, %0d reserved during a count, %0d reserved while ready, %0d back to back, %0d resets during a count, %0d rises of ready, OUT checked %0d/%0d/%0d cycles with %0d/%0d/%0d toggles (low-power/fast/discontinuous)",
             cycles, writes_during_count, writes_in_force, reserved_during_count, reserved_while_ready,
             back_to_back, resets_during_count, ready_rises, out_checks[0], out_checks[1],
             out_checks[2], out_toggles[0], out_toggles[1], out_toggles[2]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

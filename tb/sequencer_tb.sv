`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD = 500.0;
  localparam int CHECK_DELAY = 200;
  localparam int SEED = 20240611;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_mode = 1'b0;
  logic       ret, tstep, valid, test;
  logic [3:0] sel, sh, rd;
  logic [1:0] lane;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reads start at cycle 13, so the buffer settles before the sample at the end of cycle 15
  localparam int read_start = 13;

  // reference state
  int     edge_count = 0;
  int     edges_high = 0;
  int     cycles = -1;
  bit     mode_at_edge [0:16383];
  bit     slot_mode [0:63];
  logic [1:0] held_lane = 2'd0;
  bit     held_test = 0;

  int test_slots = 0;
  int normal_slots = 0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  always @(negedge rst_n) begin
    edges_high = 0;
    cycles = -1;
    held_lane = 2'd0;
    held_test = 0;
  end

  always @(posedge clk) begin
    edge_count++;
    mode_at_edge[edge_count % 16384] = test_mode;
    if (!rst_n) edges_high = 0;
    else edges_high++;

    // the first edge after the two-flop release opens slot 0
    if (edges_high >= 3) begin
      cycles = edges_high - 3;
      if (cycles % 16 == 0) begin
        slot_mode[cycles / 16] = (cycles == 0) ? 1'b0 : mode_at_edge[(edge_count - 2) % 16384];
        if (slot_mode[cycles / 16]) test_slots++;
        else normal_slots++;
      end
    end else begin
      cycles = -1;
    end
  end

  task automatic expect_bits(input string name, input logic [3:0] seen, input logic [3:0] wanted);
    checks++;
    if ($isunknown(seen)) unknown_outputs++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns: %s = %b, expected %b (cycle %0d since release)", $time, name, seen, wanted, cycles);
    end
  endtask

  task automatic check_outputs;
    logic [3:0] want_sel, want_sh, want_rd;
    logic       want_ret, want_tstep, want_valid;
    int c, k, j;

    if (cycles < 0) begin
      // every hold tracks the reset level while the sequencer is in reset
      want_ret = 1'b1;
      want_sh = 4'b1111;
      {want_sel, want_rd, want_tstep, want_valid} = '0;
      expect_bits("lane", {2'b00, lane}, 4'd0);
      expect_bits("test", {3'b000, test}, 4'd0);
    end else begin
      c = cycles % 16;
      j = cycles / 16;
      k = j % 4;
      want_ret = (c == 0);
      want_sel = (c <= 14) ? 4'b0001 << k : 4'b0000;
      want_sh = 4'b0001 << k;
      if (c >= read_start) want_rd = 4'b0001 << k;
      else if (j == 0) want_rd = 4'b0000;
      else want_rd = 4'b0001 << ((k + 3) % 4);
      want_tstep = slot_mode[j] && (c <= 1);
      want_valid = (j >= 1) && (c >= 3) && (c <= read_start - 1);
      if (want_valid) begin
        held_lane = 2'((k + 3) % 4);
        held_test = slot_mode[j - 1];
      end
      expect_bits("lane", {2'b00, lane}, {2'b00, held_lane});
      expect_bits("test", {3'b000, test}, {3'b000, held_test});
    end

    expect_bits("ret", {3'b000, ret}, {3'b000, want_ret});
    expect_bits("sel", sel, want_sel);
    expect_bits("sh", sh, want_sh);
    expect_bits("rd", rd, want_rd);
    expect_bits("tstep", {3'b000, tstep}, {3'b000, want_tstep});
    expect_bits("valid", {3'b000, valid}, {3'b000, want_valid});
  endtask

  // mid-cycle checks
  always @(posedge clk) begin
    #(CHECK_DELAY);
    check_outputs();
  end

  // reset must act at once, without a clock
  always @(negedge rst_n) begin
    #1;
    check_outputs();
  end

  // test mode toggles at random points away from the clock edge
  int unsigned toggle_seed = SEED;
  int unsigned reset_seed = SEED + 1;

  initial begin
    forever begin
      repeat ($urandom(toggle_seed) % 40 + 1) @(posedge clk);
      #(50 + $urandom(toggle_seed) % 400);
      test_mode = ~test_mode;
    end
  end

  // reset is asserted at a different cycle of the frame each time and released at a different phase
  initial begin
    int assert_cycle;

    // outputs are unknown until the first reset, which comes before any clock edge
    #10 rst_n = 1'b0;
    #(PERIOD * 2 + 120);
    rst_n = 1'b1;
    repeat (64 * 3) @(posedge clk);

    for (int trial = 0; trial < 24; trial++) begin
      assert_cycle = (trial * 7 + 3) % 64;
      wait (cycles >= 64 && cycles % 64 == assert_cycle);
      #(20 + $urandom(reset_seed) % 460);
      rst_n = 1'b0;
      repeat (1 + $urandom(reset_seed) % 3) @(posedge clk);
      #(20 + $urandom(reset_seed) % 460);
      rst_n = 1'b1;
      repeat (64 * 2 + 10) @(posedge clk);
    end

    #(PERIOD);
    if (test_slots < 10 || normal_slots < 10) begin
      failures++;
      $display("too few slots of one mode: %0d test, %0d normal", test_slots, normal_slots);
    end
    $display("test_slots = %0d", test_slots);
    $display("normal_slots = %0d", normal_slots);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule

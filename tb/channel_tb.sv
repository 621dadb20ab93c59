`timescale 1ns/1ps

module channel_tb;

  localparam real PERIOD = 500.0;
  localparam real CHECK_DELAY = 200.0;
  localparam int  SEED = 20240611;
  localparam int  MAX_CYCLES = 20000;
  localparam int  SHOWN_FAILURES = 10;

  // nominal model
  localparam real DARK = 0.4;
  localparam real CINT = 3.5e-12;
  localparam real CTEST = 0.35e-12;
  localparam real CSUM = 1.2e-12;
  localparam real GAIN = 10.0 ** (70.0 / 20.0);
  localparam real INTEGRATION = 7.0e-6;
  localparam real FULL_SCALE = 400e-9;
  localparam real TRIP_V = 1.58;
  localparam real TRIP_DELAY = 20e-9;
  localparam real LOSS = 1.0 - (1.0 + CSUM / CINT) / GAIN;

  // the nominal model settles to a few nanovolts, so this only absorbs rounding
  localparam real TOLERANCE = 10e-6;

  // lanes closer than this could hide a reading of the wrong lane
  localparam real SEPARATION = 5e-9;
  localparam real LEVEL_SEPARATION = 50e-6;

  // A lane that would cross the trip level this close to the fall of sel is drawn again,
  // because the 5 ns model step and the trip delay then decide whether it is flagged.
  localparam real TRIP_GUARD = 100e-9;

  // some lanes cross during cycle 14, so a flag taken one edge early misses them
  localparam real LATE_TRIP = (TRIP_V - DARK) * CINT / INTEGRATION;

  localparam int READ_START = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_mode = 1'b0;
  logic       ret, tstep, valid, test, trip, over;
  logic [3:0] sel, sh, rd;
  logic [1:0] lane;
  real        i0 = 0.0, i1 = 0.0, i2 = 0.0, i3 = 0.0;
  real        vtest = 1.0;
  real        out;

  sequencer dut (.*);

  channel_model model (.ret, .sel, .sh, .rd, .tstep, .i0, .i1, .i2, .i3, .vtest, .out, .trip);

  // the model steps every 5 ns from zero, so the edges fall 0.5 ns after its steps
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // reference slot table
  int   edge_count = 0;
  int   edges_high = 0;
  int   cycles = -1;
  bit   mode_at_edge [0:3];
  bit   slot_test = 0;
  real  slot_value = DARK;
  real  slot_current = 0.0;
  bit   slot_over = 0;
  real  read_value = DARK;
  real  read_current = 0.0;
  bit   read_test = 0;
  bit   read_over = 0;
  logic [1:0] held_lane = 2'd0;
  bit   held_test = 0;
  bit   held_over = 0;

  int test_slots = 0;
  int normal_slots = 0;
  int readings = 0;
  int dark_readings = 0;
  int full_scale_readings = 0;
  int over_readings = 0;
  int checks = 0;
  int failures = 0;

  always @(negedge rst_n) begin
    edges_high = 0;
    cycles = -1;
    held_lane = 2'd0;
    held_test = 0;
    held_over = 0;
  end

  always @(posedge clk) begin
    edge_count++;
    mode_at_edge[edge_count % 4] = test_mode;
    if (!rst_n) edges_high = 0;
    else edges_high++;

    // the two-flop release takes two edges, and the third opens slot 0
    if (edges_high >= 3) begin
      cycles = edges_high - 3;
      if (cycles % 16 == 0) begin
        read_value = slot_value;
        read_current = slot_current;
        read_test = slot_test;
        read_over = slot_over;

        // test mode is taken through the synchroniser two edges before the slot opens
        slot_test = (cycles == 0) ? 1'b0 : mode_at_edge[(edge_count + 2) % 4];
        if (slot_test) test_slots++;
        else normal_slots++;
      end
    end else begin
      cycles = -1;
    end
  end

  // lane currents and VTEST
  real lane_current [4] = '{0.0, 0.0, 0.0, 0.0};
  int unsigned current_seed = SEED + 2;

  real lane_value [4] = '{DARK, DARK, DARK, DARK};

  function automatic real draw_current();
    int unsigned pick;
    pick = $urandom(current_seed) % 10;
    if (pick < 2) return 0.0;
    if (pick < 4) return FULL_SCALE;
    if (pick < 7) return FULL_SCALE * ($urandom(current_seed) % 10000) / 10000.0;
    if (pick < 9) return 10.0 * FULL_SCALE * ($urandom(current_seed) % 10000) / 10000.0;
    return LATE_TRIP * (1.0 + ($urandom(current_seed) % 10000) / 60000.0);
  endfunction

  // the output at the fall of sel without the over-range latch
  function automatic real free_level(input real current, input real test_charge);
    return DARK + (current * INTEGRATION + test_charge) / CINT * LOSS;
  endfunction

  // a parked lane keeps the trip level and the charge of the trip delay
  function automatic real held_level(input real current, input real test_charge);
    real level;
    level = free_level(current, test_charge);
    return (level > TRIP_V) ? TRIP_V + current * TRIP_DELAY / CINT * LOSS : level;
  endfunction

  function automatic bit crowded(input int k, input real value, input real level);
    for (int n = 0; n < 4; n++)
      if (n != k && ((value > lane_current[n] - SEPARATION && value < lane_current[n] + SEPARATION)
                     || (level > lane_value[n] - LEVEL_SEPARATION && level < lane_value[n] + LEVEL_SEPARATION)))
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit near_trip(input real current, input real test_charge);
    real level;
    level = free_level(current, test_charge);
    return level > TRIP_V - current * TRIP_GUARD / CINT && level < TRIP_V + current * TRIP_GUARD / CINT;
  endfunction

  // a lane's current and VTEST change only in cycle 0 of its own slot, while the integrator is in reset
  always @(posedge clk) begin
    int k;
    real value, volts, test_charge;

    #(PERIOD / 2);
    if (cycles >= 0 && cycles % 16 == 0) begin
      k = (cycles / 16) % 4;
      do begin
        value = draw_current();
        volts = 0.5 + 1.3 * ($urandom(current_seed) % 1000) / 1000.0;
        test_charge = slot_test ? CTEST * volts : 0.0;
      end while (crowded(k, value, held_level(value, test_charge)) || near_trip(value, test_charge));
      lane_current[k] = value;
      lane_value[k] = held_level(value, test_charge);
      slot_current = value;
      case (k)
        0: i0 = value;
        1: i1 = value;
        2: i2 = value;
        default: i3 = value;
      endcase
      vtest = volts;
      slot_value = lane_value[k];
      slot_over = free_level(value, test_charge) > TRIP_V;
    end
  end

  // checks
  function automatic void report(input string message);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("%.1f ns: %s (cycle %0d since release)", $realtime, message, cycles);
  endfunction

  task automatic expect_bits(input string name, input logic [3:0] seen, input logic [3:0] wanted);
    checks++;
    if (seen !== wanted) report($sformatf("%s = %b, expected %b", name, seen, wanted));
  endtask

  task automatic expect_level(input real wanted);
    checks++;
    if (out > wanted + TOLERANCE || out < wanted - TOLERANCE)
      report($sformatf("out = %.6f V, expected %.6f V", out, wanted));
  endtask

  // every reading so far, to hold an over-range lane against dimmer lanes in either order
  real seen_current [$];
  real seen_value [$];
  real over_current [$];
  real over_value [$];

  task automatic compare_reading(input real current, input real value, input bit flagged);
    bit compared, lower;
    compared = 0;
    lower = 0;
    if (flagged) begin
      checks++;
      if (value < TRIP_V - TOLERANCE)
        report($sformatf("over-range reading %.6f V below the trip level %.6f V", value, TRIP_V));
      foreach (seen_current[n])
        if (seen_current[n] < current) begin
          compared = 1;
          if (value < seen_value[n] - TOLERANCE) lower = 1;
        end
    end else begin
      foreach (over_current[n])
        if (over_current[n] > current) begin
          compared = 1;
          if (over_value[n] < value - TOLERANCE) lower = 1;
        end
    end
    if (compared) begin
      checks++;
      if (lower)
        report($sformatf("reading %.6f V at %.1f nA and an over-range lane out of order", value, current * 1e9));
    end
    seen_current.push_back(current);
    seen_value.push_back(value);
    if (flagged) begin
      over_current.push_back(current);
      over_value.push_back(value);
    end
  endtask

  task automatic check_outputs;
    logic [3:0] want_sel, want_sh, want_rd;
    logic       want_ret, want_tstep, want_valid;
    int c, j, k;

    if (cycles < 0) begin
      // every hold tracks the reset level while the sequencer is in reset
      want_ret = 1'b1;
      want_sh = 4'b1111;
      {want_sel, want_rd, want_tstep, want_valid} = '0;
      expect_bits("lane", {2'b00, lane}, 4'd0);
      expect_bits("test", {3'b000, test}, 4'd0);
      expect_bits("over", {3'b000, over}, 4'd0);
    end else begin
      c = cycles % 16;
      j = cycles / 16;
      k = j % 4;
      want_ret = (c == 0);
      want_sel = (c <= 14) ? 4'b0001 << k : 4'b0000;
      want_sh = 4'b0001 << k;
      // the read moves on the falling edge, half a cycle into READ_START
      if (c > READ_START) want_rd = 4'b0001 << k;
      else if (j == 0) want_rd = 4'b0000;
      else want_rd = 4'b0001 << ((k + 3) % 4);
      want_tstep = slot_test && (c <= 1);
      want_valid = (j >= 1) && (c >= 3) && (c <= READ_START - 1);
      if (want_valid) begin
        held_lane = 2'((k + 3) % 4);
        held_test = read_test;
        held_over = read_over;
        expect_level(read_value);
        if (c == 3) begin
          readings++;
          if (read_current == 0.0) dark_readings++;
          if (read_current == FULL_SCALE) full_scale_readings++;
          if (read_over) over_readings++;
        end
        if (c == READ_START - 1) compare_reading(read_current, out, read_over);
      end
      expect_bits("lane", {2'b00, lane}, {2'b00, held_lane});
      expect_bits("test", {3'b000, test}, {3'b000, held_test});
      expect_bits("over", {3'b000, over}, {3'b000, held_over});
    end

    expect_bits("ret", {3'b000, ret}, {3'b000, want_ret});
    expect_bits("sel", sel, want_sel);
    expect_bits("sh", sh, want_sh);
    expect_bits("rd", rd, want_rd);
    expect_bits("tstep", {3'b000, tstep}, {3'b000, want_tstep});
    expect_bits("valid", {3'b000, valid}, {3'b000, want_valid});
  endtask

  always @(posedge clk) begin
    #(CHECK_DELAY);
    check_outputs();
  end

  // second half of the read's first cycle, after the falling edge
  always @(negedge clk) begin
    logic [3:0] want_rd;
    #(CHECK_DELAY);
    if (cycles >= 0 && cycles % 16 == READ_START) begin
      want_rd = 4'b0001 << ((cycles / 16) % 4);
      expect_bits("rd after the falling edge", rd, want_rd);
    end
  end

  // reset must act at once, without a clock
  always @(negedge rst_n) begin
    #1;
    check_outputs();
  end

  // stimulus
  int unsigned toggle_seed = SEED;
  int unsigned reset_seed = SEED + 1;

  task automatic wait_for_cycle(input int phase);
    do begin
      @(posedge clk);
      #1;
    end while (cycles < 0 || cycles % 16 != phase);
  endtask

  initial begin
    int assert_cycle;

    // outputs stay unknown until this first reset, which comes before the first check
    #10 rst_n = 1'b0;
    #(PERIOD * 2 + 120);
    rst_n = 1'b1;
    repeat (64 * 2) @(posedge clk);

    // test mode entered and left in every cycle of a slot
    for (int phase = 0; phase < 16; phase++)
      for (int level = 1; level >= 0; level--) begin
        wait_for_cycle(phase);
        #(PERIOD / 2 - 1);
        test_mode = level[0];
        repeat (16 * 3) @(posedge clk);
      end

    // then test mode toggles at random points away from the clock edge
    fork
      forever begin
        repeat ($urandom(toggle_seed) % 40 + 1) @(posedge clk);
        #(50 + $urandom(toggle_seed) % 400);
        test_mode = ~test_mode;
      end
    join_none

    // reset is asserted at a different cycle of the frame each time and released at a different phase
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
    if (test_slots < 10 || normal_slots < 10)
      report($sformatf("too few slots of one mode: %0d test, %0d normal", test_slots, normal_slots));
    if (dark_readings < 10 || full_scale_readings < 10 || over_readings < 10)
      report($sformatf("too few readings at the ends: %0d dark, %0d full scale, %0d over range",
                       dark_readings, full_scale_readings, over_readings));
    $display("test_slots = %0d", test_slots);
    $display("normal_slots = %0d", normal_slots);
    $display("readings = %0d", readings);
    $display("dark_readings = %0d", dark_readings);
    $display("full_scale_readings = %0d", full_scale_readings);
    $display("over_readings = %0d", over_readings);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $fatal(1, "channel bench did not finish within %0d cycles", MAX_CYCLES);
  end

endmodule

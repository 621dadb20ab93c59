`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 500.0;
  localparam real CHECK_DELAY = 200.0;
  localparam int  SEED = 20240612;
  localparam int  MIN_SAMPLES = 2000;
  localparam int  SHOWN_UNKNOWNS = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test_mode;
  logic       trip;
  logic       ret, tstep, valid, test, over;
  logic [3:0] sel, sh, rd;
  logic [1:0] lane;

  sequencer dut (.*);

  // every other delay is a whole number of nanoseconds, so no event meets a clock edge
  initial begin
    #0.5;
    forever #(PERIOD / 2) clk = ~clk;
  end

  int samples = 0;
  int unknown_outputs = 0;
  bit clocked = 0;

  task automatic sample(input string name, input logic [3:0] value);
    samples++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN_UNKNOWNS)
        $display("%.1f ns: %s = %b, rst_n = %b, test_mode = %b, trip = %b", $realtime, name, value, rst_n,
                 test_mode, trip);
    end
  endtask

  task automatic sample_outputs;
    sample("ret", {3'b000, ret});
    sample("sel", sel);
    sample("sh", sh);
    sample("rd", rd);
    sample("tstep", {3'b000, tstep});
    sample("valid", {3'b000, valid});
    sample("lane", {2'b00, lane});
    sample("test", {3'b000, test});
    sample("over", {3'b000, over});
  endtask

  // from the first clock edge under reset on, every output must be known
  always @(posedge clk) begin
    clocked = 1;
    #(CHECK_DELAY);
    sample_outputs();
  end

  // a later reset must act at once, without a clock
  always @(negedge rst_n) begin
    #1;
    if (clocked) sample_outputs();
  end

  // test mode and trip are unknown or toggling while reset is low
  int unsigned mode_seed = SEED;
  int unsigned reset_seed = SEED + 1;
  int unsigned trip_seed = SEED + 2;

  function automatic logic stirred(input int unsigned pick);
    case (pick % 4)
      0: return 1'bx;
      1: return 1'bz;
      2: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  task automatic stir_inputs(input int steps);
    for (int n = 0; n < steps; n++) begin
      #(20 + $urandom(mode_seed) % 300);
      test_mode = stirred($urandom(mode_seed));
      trip = stirred($urandom(trip_seed));
    end
  endtask

  task automatic toggle_inputs(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(50 + $urandom(mode_seed) % 400);
      if ($urandom(mode_seed) % 8 == 0) test_mode = ~test_mode;
      if ($urandom(trip_seed) % 4 == 0) trip = ~trip;
    end
  endtask

  // The synchronisers leave reset two edges after rst_n and take their first sample on the
  // third, so both inputs stay unknown until just after the second.
  task automatic release_reset;
    test_mode = 1'bx;
    trip = 1'bx;
    #(20 + $urandom(reset_seed) % 460);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(1 + $urandom(mode_seed) % 240);
    test_mode = $urandom(mode_seed) % 2;
    trip = $urandom(trip_seed) % 2;
  endtask

  initial begin
    rst_n = 1'b0;
    test_mode = 1'bx;
    trip = 1'bx;

    // power-up reset with the clock running
    stir_inputs(12);
    release_reset();
    toggle_inputs(64 * 3);

    // resets in the middle of a run, released at different phases
    for (int trial = 0; trial < 12; trial++) begin
      #(20 + $urandom(reset_seed) % 460);
      rst_n = 1'b0;
      stir_inputs(2 + $urandom(reset_seed) % 6);
      @(posedge clk);
      release_reset();
      toggle_inputs(64 + 16 * trial + $urandom(reset_seed) % 16);
    end

    if (samples < MIN_SAMPLES) $fatal(1, "reset bench took only %0d samples", samples);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

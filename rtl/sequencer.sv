`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic       trip,
  output logic       ret,
  output logic [3:0] sel,
  output logic [3:0] sh,
  output logic [3:0] rd,
  output logic       tstep,
  output logic       valid,
  output logic [1:0] lane,
  output logic       test,
  output logic       over
);

  localparam int SLOT_CYCLES = 16;
  localparam int SELECT_END = 14;
  localparam int STEP_END = 1;
  localparam int VALID_START = 3;
  // valid ends one cycle before the read starts, so both move with this value
  localparam int READ_START = 12;
  localparam int OVER_TAKE = 1;

  // reset release
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // test mode synchroniser
  logic test_meta, test_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) {test_sync, test_meta} <= 2'b00;
    else               {test_sync, test_meta} <= {test_meta, test_mode};

  // over-range synchroniser
  logic trip_meta, trip_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) {trip_sync, trip_meta} <= 2'b00;
    else               {trip_sync, trip_meta} <= {trip_meta, trip};

  // slot counters
  logic       running;
  logic [3:0] cycle;
  logic [1:0] slot;
  logic       slot_test, last_test;
  logic       last_over;
  logic [3:0] sampled;

  // the reset state stands in for the last cycle of slot 3, so the first edge after release opens slot 0
  wire        slot_end = (cycle == SLOT_CYCLES - 1);
  wire [3:0]  cycle_next = slot_end ? 4'd0 : cycle + 4'd1;
  wire [1:0]  slot_next = slot_end ? slot + 2'd1 : slot;
  wire        test_next = slot_end ? test_sync : slot_test;
  wire [3:0]  lane_next = 4'b0001 << slot_next;
  wire [1:0]  lane_read = slot_next - 2'd1;
  wire [3:0]  sampled_next = (running && slot_end) ? sampled | (4'b0001 << slot) : sampled;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      running   <= 1'b0;
      cycle     <= 4'(SLOT_CYCLES - 1);
      slot      <= 2'd3;
      slot_test <= 1'b0;
      last_test <= 1'b0;
      last_over <= 1'b0;
      sampled   <= 4'b0000;
    end else begin
      running   <= 1'b1;
      cycle     <= cycle_next;
      slot      <= slot_next;
      slot_test <= test_next;
      if (slot_end) last_test <= slot_test;
      // The flag is trip as sampled at the edge that drops sel. It reaches trip_sync at the edge
      // that opens cycle 0 and is taken at the next one, because from the edge that opens cycle 2
      // trip_sync shows the latch already cleared by ret.
      if (cycle_next == OVER_TAKE) last_over <= trip_sync;
      sampled   <= sampled_next;
    end

  // registered outputs
  logic [3:0] read_select;

  wire valid_next = (cycle_next >= VALID_START) && (cycle_next <= READ_START - 1) && sampled_next[lane_read];

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      // every hold tracks the reset level, so none is left at a power-up voltage that
      // leaks into the read bus through its off read switch
      ret   <= 1'b1;
      sel   <= 4'b0000;
      sh    <= 4'b1111;
      read_select <= 4'b0000;
      tstep <= 1'b0;
      valid <= 1'b0;
      lane  <= 2'd0;
      test  <= 1'b0;
      over  <= 1'b0;
    end else begin
      ret   <= (cycle_next == 0);
      sel   <= (cycle_next <= SELECT_END) ? lane_next : 4'b0000;
      sh    <= lane_next;
      if (cycle_next == READ_START) read_select <= lane_next;
      tstep <= test_next && (cycle_next <= STEP_END);
      valid <= valid_next;
      if (valid_next && !valid) begin
        lane <= lane_read;
        test <= slot_end ? slot_test : last_test;
        over <= last_over;
      end
    end

  // The read moves on the falling edge, into the middle of cycle READ_START. The bus then
  // has 1.75 us to follow a bright hold down before the sample, while the settling time,
  // which counts from the start of the read, still ends within 2 us of it.
  always_ff @(negedge clk or negedge reset_sync_n)
    if (!reset_sync_n) rd <= 4'b0000;
    else               rd <= read_select;

endmodule

`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 500.0;
  localparam real SAMPLE_NS = 10.0;
  localparam real AVERAGE_NS = 500.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic       ret, tstep, valid, test, trip, over;
  logic [3:0] sel, sh, rd;
  logic [1:0] lane;
  real        i0 = 0.0, i1 = 0.0, i2 = 0.0, i3 = 0.0;
  real        vtest = 1.0;
  real        out;

  sequencer sequencer (.*);

  channel_model model (.ret, .sel, .sh, .rd, .tstep, .i0, .i1, .i2, .i3, .vtest, .out, .trip);

  // bench clock as in the transistor fixture, rising 0.5 ns after zero
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // stimulus file, one "time_s name value" event a line, in time order
  string stimulus_path, table_path, readings_path;
  real   stop_ns = 84000.0;
  real   release_ns = 10250.0;

  initial begin
    int file, count;
    real when, value;
    logic [8*24-1:0] name;

    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("release_ns=%f", release_ns));
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file");
    file = $fopen(stimulus_path, "r");
    if (file == 0) $fatal(1, "stimulus %s cannot be read", stimulus_path);

    while (!$feof(file)) begin
      count = $fscanf(file, "%f %s %f\n", when, name, value);
      if (count != 3) begin
        if ($feof(file) && count <= 0) break;
        $fatal(1, "stimulus %s: unparsed line", stimulus_path);
      end
      if (when * 1e9 < $realtime) $fatal(1, "stimulus %s: events out of order", stimulus_path);
      #(when * 1e9 - $realtime);
      case (name)
        "i0": i0 = value;
        "i1": i1 = value;
        "i2": i2 = value;
        "i3": i3 = value;
        "vtest": vtest = value;
        "test_mode": test_mode = (value > 0.5);
        default: $fatal(1, "stimulus %s: unknown name %s", stimulus_path, name);
      endcase
    end
    $fclose(file);
  end

  initial begin
    #(release_ns);
    rst_n = 1'b1;
  end

  // output table in the layout of the transistor benches, and one line a reading
  int  table_file = 0;
  int  readings_file = 0;
  real window [$];
  real valid_start;

  initial begin
    if ($value$plusargs("table=%s", table_path)) begin
      table_file = $fopen(table_path, "w");
      if (table_file == 0) $fatal(1, "table %s cannot be written", table_path);
      $fdisplay(table_file, "time out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)");
    end
    if ($value$plusargs("readings=%s", readings_path)) begin
      readings_file = $fopen(readings_path, "w");
      if (readings_file == 0) $fatal(1, "readings %s cannot be written", readings_path);
    end

    forever begin
      #(SAMPLE_NS);
      if (table_file != 0)
        $fdisplay(table_file, "%.9e %.9f %0d %0d %0d %0d %0d %0d %0d %0d 0", $realtime * 1e-9, out,
                  valid, lane[0], lane[1], test, rd[0], rd[1], rd[2], rd[3]);
      if (valid) begin
        window.push_back(out);
        if (window.size() > int'(AVERAGE_NS / SAMPLE_NS)) void'(window.pop_front());
      end
    end
  end

  // a reading is the mean output over the last part of its valid window
  always @(posedge valid) valid_start = $realtime;

  always @(negedge valid) begin
    real sum;
    sum = 0.0;
    foreach (window[n]) sum += window[n];
    if (readings_file != 0 && window.size() > 0)
      $fdisplay(readings_file, "%.9e %.9e %0d %0d %.9f", valid_start * 1e-9, $realtime * 1e-9, lane, test,
                sum / window.size());
    window.delete();
  end

  initial begin
    #(stop_ns);
    if (table_file != 0) $fclose(table_file);
    if (readings_file != 0) $fclose(readings_file);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module channel_model #(
  parameter real STEP_NS = 5.0
) (
  input  logic       ret,
  input  logic [3:0] sel,
  input  logic [3:0] sh,
  input  logic [3:0] rd,
  input  logic       tstep,
  input  real        i0,
  input  real        i1,
  input  real        i2,
  input  real        i3,
  input  real        vtest,
  output real        out,
  output logic       trip
);

  localparam int GAIN_POINTS = 64;
  localparam int PEDESTAL_POINTS = 64;
  localparam real DARK = 0.4;
  localparam real STEP_S = STEP_NS * 1e-9;

  // parameters, nominal until a block-run file is read
  real cint = 3.5e-12;
  real ctest = 0.35e-12;
  real csum = 1.2e-12;
  real v_reset = 0.4;
  real v_start = 0.4;
  real reset_open_delay = 0.0;
  real select_open_delay = 0.0;
  real select_pedestal = 0.0;
  real trip_v = 1.58;
  real trip_delay = 20e-9;
  real droop = 0.0;
  real droop_slope = 0.0;
  real buffer_offset = 0.0;
  real buffer_gain = 1.0;
  real buffer_handover = 0.7;
  real buffer_width = 0.03;
  real buffer_step = 0.0;
  real buffer_tau = 50e-9;

  // OTA gain over its output range, linear between points
  real gain_v [GAIN_POINTS];
  real gain_db [GAIN_POINTS];
  int  gain_points = 2;

  // hold pedestal over the held level, linear between points
  real pedestal_v [PEDESTAL_POINTS];
  real pedestal [PEDESTAL_POINTS];
  int  pedestal_points = 0;

  function automatic real ota_gain(input real v);
    real fraction;
    if (v <= gain_v[0]) return 10.0 ** (gain_db[0] / 20.0);
    for (int n = 1; n < gain_points; n++)
      if (v <= gain_v[n]) begin
        fraction = (v - gain_v[n - 1]) / (gain_v[n] - gain_v[n - 1]);
        return 10.0 ** ((gain_db[n - 1] + fraction * (gain_db[n] - gain_db[n - 1])) / 20.0);
      end
    return 10.0 ** (gain_db[gain_points - 1] / 20.0);
  endfunction

  function automatic real hold_pedestal(input real v);
    if (pedestal_points == 0) return 0.0;
    if (v <= pedestal_v[0]) return pedestal[0];
    for (int n = 1; n < pedestal_points; n++)
      if (v <= pedestal_v[n])
        return pedestal[n - 1] + (v - pedestal_v[n - 1]) / (pedestal_v[n] - pedestal_v[n - 1])
               * (pedestal[n] - pedestal[n - 1]);
    return pedestal[pedestal_points - 1];
  endfunction

  // charge on the summing node sets the output through Cint, less what the finite
  // gain leaves on Cint and on the photodiode and input capacitance
  function automatic real integrate(input real v, input real charge);
    return v + charge / (cint * (1.0 + (1.0 + csum / cint) / ota_gain(v)));
  endfunction

  function automatic real buffer_out(input real v);
    return v + buffer_offset + (buffer_gain - 1.0) * (v - DARK)
         + buffer_step / (1.0 + $exp(-(v - buffer_handover) / buffer_width));
  endfunction

  // parameter file, one "name value" pair a line
  task automatic read_params(input string path);
    int file, count;
    logic [8*24-1:0] name;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters %s cannot be read", path);
    gain_points = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(file) && count <= 0) break;
        $fatal(1, "model parameters %s: unparsed line", path);
      end
      case (name)
        "cint": cint = value;
        "ctest": ctest = value;
        "csum": csum = value;
        "v_reset": v_reset = value;
        "v_start": v_start = value;
        "reset_open_delay": reset_open_delay = value;
        "select_open_delay": select_open_delay = value;
        "select_pedestal": select_pedestal = value;
        "trip_v": trip_v = value;
        "trip_delay": trip_delay = value;
        "droop": droop = value;
        "droop_slope": droop_slope = value;
        "buffer_offset": buffer_offset = value;
        "buffer_gain": buffer_gain = value;
        "buffer_handover": buffer_handover = value;
        "buffer_width": buffer_width = value;
        "buffer_step": buffer_step = value;
        "buffer_tau": buffer_tau = value;
        "gain_v": begin
          if (gain_points >= GAIN_POINTS) $fatal(1, "model parameters %s: too many gain points", path);
          gain_v[gain_points] = value;
        end
        "gain_db": begin
          gain_db[gain_points] = value;
          gain_points++;
        end
        "pedestal_v": begin
          if (pedestal_points >= PEDESTAL_POINTS) $fatal(1, "model parameters %s: too many pedestal points", path);
          pedestal_v[pedestal_points] = value;
        end
        "pedestal": begin
          pedestal[pedestal_points] = value;
          pedestal_points++;
        end
        default: $fatal(1, "model parameters %s: unknown name %s", path, name);
      endcase
    end
    $fclose(file);
    if (gain_points < 2) $fatal(1, "model parameters %s: fewer than two gain points", path);
  endtask

  // state
  real v_int;
  real hold [4];
  real bus;
  real lane_current [4];
  logic [3:0] sel_last = 4'b0000;
  logic [3:0] sh_last = 4'b1111;
  logic ret_last = 1'b1;
  logic tstep_last = 1'b0;

  // over-range latch: lanes waiting for their switch to open, and lanes parked
  logic [3:0] latched = 4'b0000;
  logic [3:0] parked = 4'b0000;
  real open_at [4];
  real now, v_before, after_crossing, connected;

  string param_file;

  initial begin
    gain_v[0] = 0.0;
    gain_v[1] = 2.0;
    gain_db[0] = 70.0;
    gain_db[1] = 70.0;
    if ($value$plusargs("model_params=%s", param_file)) read_params(param_file);
    v_int = v_reset;
    for (int k = 0; k < 4; k++) hold[k] = v_reset;
    bus = v_reset;
    out = buffer_out(bus);
    trip = 1'b0;
  end

  always begin
    #(STEP_NS);
    lane_current = '{i0, i1, i2, i3};

    // holds, which open before the integrator resets on the same edge
    for (int k = 0; k < 4; k++)
      if (sh[k]) hold[k] = v_int;
      else if (sh_last[k]) hold[k] = v_int + hold_pedestal(v_int);
      else hold[k] += (droop + droop_slope * (hold[k] - DARK)) * STEP_S;

    // integrator, over the step that ends now
    now = $realtime * 1e-9;
    if (ret) begin
      v_int = v_reset;
      trip = 1'b0;
      latched = 4'b0000;
      parked = 4'b0000;
    end else begin
      if (ret_last) v_int = v_start;
      v_before = v_int;
      for (int k = 0; k < 4; k++)
        if (sel[k] && !parked[k]) begin
          connected = latched[k] ? open_at[k] - (now - STEP_S) : STEP_S;
          if (connected > STEP_S) connected = STEP_S;
          if (connected < 0.0) connected = 0.0;
          v_int = integrate(v_int, lane_current[k] * connected);
          if (latched[k] && open_at[k] <= now) begin
            v_int += select_pedestal;
            latched[k] = 1'b0;
            parked[k] = 1'b1;
          end
        end
      if (tstep_last && !tstep) v_int = integrate(v_int, ctest * vtest);
      if (!tstep_last && tstep) v_int = integrate(v_int, -ctest * vtest);

      // Place the crossing within the step, so that the charge after it does not depend on
      // where the step falls. A delay shorter than the rest of the step takes charge back.
      if (!trip && (sel & ~parked) != 0 && v_int >= trip_v) begin
        trip = 1'b1;
        after_crossing = (v_int > v_before) ? STEP_S * (v_int - trip_v) / (v_int - v_before) : 0.0;
        if (after_crossing > STEP_S) after_crossing = STEP_S;
        for (int k = 0; k < 4; k++)
          if (sel[k] && !parked[k]) begin
            open_at[k] = now - after_crossing + trip_delay;
            if (open_at[k] <= now) begin
              v_int = integrate(v_int, lane_current[k] * (open_at[k] - now)) + select_pedestal;
              parked[k] = 1'b1;
            end else latched[k] = 1'b1;
          end
      end
    end

    // The window runs from the reset switch opening to the select switch opening, each a
    // driver delay after its line falls, unless the over-range latch opens the lane first or
    // has already parked it. The difference of the delays may be negative.
    for (int k = 0; k < 4; k++)
      if (sel_last[k] && !sel[k] && !ret && !parked[k]) begin
        connected = select_open_delay - reset_open_delay;
        if (latched[k] && open_at[k] - (now - STEP_S) < connected) connected = open_at[k] - (now - STEP_S);
        v_int = integrate(v_int, lane_current[k] * connected) + select_pedestal;
        latched[k] = 1'b0;
      end

    // read bus and buffer
    for (int k = 0; k < 4; k++)
      if (rd[k]) bus = hold[k];
    out = out + (buffer_out(bus) - out) * (1.0 - $exp(-STEP_NS * 1e-9 / buffer_tau));

    sel_last = sel;
    sh_last = sh;
    ret_last = ret;
    tstep_last = tstep;
  end

endmodule

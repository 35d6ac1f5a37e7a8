// sawyer-clock loop, real-number model

`timescale 1ns/1fs

module pll_model #(
  parameter string PARAMETER_FILE = "pll_model.par",
  parameter real   TICK_NS = 0.1
) (
  input  logic       reference,
  input  logic       en,
  input  logic       preset,
  input  logic [3:0] band,
  output logic       fb,
  output logic       f16,
  output real        vctrl,
  output real        frequency
);

  localparam int  CODES = 16;
  localparam int  MAX_POINTS = 1024;
  localparam int  N_DIV = 32;
  localparam real TOGGLE_CYCLES = N_DIV / 4;
  localparam real SLOPE_LAG = 60e-12;
  localparam real OVERLAP_MARGIN = 50e-12;
  localparam real SEC = 1e-9;
  localparam real LOCK_WINDOW = 100e-12;
  localparam int  LOCK_CYCLES = 16;
  localparam real TABLE_GRACE = 8e-9;
  localparam int  PARAMETERS = 19;
  localparam int  SOURCE = 0;
  localparam int  SINK = 1;

  // Fitted parameters, SI units
  real vdd, vmid, compliance_low, compliance_high;
  real null_lag, slope_null, slope_minus60, slope_plus60, reset_time;
  real r, c1, c2, preset_time, startup_time;
  real grid_start, grid_step, table_low, table_high;
  int  grid_points;
  real band_hz [0:CODES-1][0:MAX_POINTS-1];
  real pump_share [0:1][0:MAX_POINTS-1];
  logic ready = 0;

  // Loop state
  real  t_state = 0.0;
  real  v = 0.0;
  real  vz = 0.0;
  real  i_pump = 0.0;
  real  i_correction = 0.0;
  real  cycles = 0.0;
  logic en_state = 0;
  logic running = 0;
  integer start_generation = 0;
  integer start_strobe = 0;
  integer lock_count = 0;
  logic locked = 0;
  logic outside_table = 0;
  logic table_reported = 0;
  real  t_outside = 0.0;
  logic preset_state = 0;
  logic [3:0] band_state = 0;
  logic up = 0;
  logic dn = 0;
  logic resetting = 0;
  logic edge_pending = 0;
  integer edge_generation = 0;
  integer edge_strobe = 0;
  logic outside_reported = 0;
  real  t_up, t_dn;
  event begin_reset;

  initial begin
    fb = 0;
    f16 = 0;
    vctrl = 0.0;
    frequency = 0.0;
  end

  // Read the parameter file, named by +pll_parameters= where given
  task automatic load_parameters;
    integer fd, count, code, index, seen;
    string  file, name;
    real    value, second;
    file = PARAMETER_FILE;
    if ($value$plusargs("pll_parameters=%s", file)) $display("pll_model: parameters from %s", file);
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "pll_model: cannot open %s", file);
    seen = 0;
    grid_points = 0;
    for (index = 0; index < MAX_POINTS; index++) begin
      pump_share[SOURCE][index] = -1.0;
      pump_share[SINK][index] = -1.0;
      for (code = 0; code < CODES; code++) band_hz[code][index] = -1.0;
    end
    forever begin
      count = $fscanf(fd, "%s", name);
      if (count != 1) $fatal(1, "pll_model: %s ends before its 'end' line", file);
      if (name == "end") break;
      if (name == "#") begin
        count = $fgets(name, fd);
        continue;
      end
      if (name == "band") begin
        count = $fscanf(fd, "%d %d %f", code, index, value);
        if (count != 3 || code < 0 || code >= CODES || index < 0 || index >= grid_points)
          $fatal(1, "pll_model: bad band line for code %0d point %0d", code, index);
        band_hz[code][index] = value;
        continue;
      end
      if (name == "pump") begin
        count = $fscanf(fd, "%d %f %f", index, value, second);
        if (count != 3 || index < 0 || index >= grid_points || value < 0.0 || second < 0.0)
          $fatal(1, "pll_model: bad pump line for point %0d", index);
        pump_share[SOURCE][index] = value;
        pump_share[SINK][index] = second;
        continue;
      end
      if (name == "grid_points") begin
        count = $fscanf(fd, "%d", grid_points);
        if (count != 1 || grid_points < 2 || grid_points > MAX_POINTS)
          $fatal(1, "pll_model: grid_points must be 2 to %0d", MAX_POINTS);
        seen++;
        continue;
      end
      count = $fscanf(fd, "%f", value);
      if (count != 1) $fatal(1, "pll_model: no value after %s", name);
      seen++;
      if (name == "vdd") vdd = value;
      else if (name == "vmid") vmid = value;
      else if (name == "compliance_low") compliance_low = value;
      else if (name == "compliance_high") compliance_high = value;
      else if (name == "null_lag") null_lag = value;
      else if (name == "slope_null") slope_null = value;
      else if (name == "slope_minus60") slope_minus60 = value;
      else if (name == "slope_plus60") slope_plus60 = value;
      else if (name == "reset") reset_time = value;
      else if (name == "r") r = value;
      else if (name == "c1") c1 = value;
      else if (name == "c2") c2 = value;
      else if (name == "preset") preset_time = value;
      else if (name == "startup") startup_time = value;
      else if (name == "table_low") table_low = value;
      else if (name == "table_high") table_high = value;
      else if (name == "grid_start") grid_start = value;
      else if (name == "grid_step") grid_step = value;
      else $fatal(1, "pll_model: unknown parameter %s", name);
    end
    $fclose(fd);
    if (seen != PARAMETERS) $fatal(1, "pll_model: %0d of %0d parameters given", seen, PARAMETERS);
    for (index = 0; index < grid_points; index++) begin
      if (pump_share[SOURCE][index] < 0.0) $fatal(1, "pll_model: pump table lacks point %0d", index);
      for (code = 0; code < CODES; code++)
        if (!(band_hz[code][index] > 0.0))
          $fatal(1, "pll_model: band table lacks code %0d point %0d", code, index);
    end
  endtask

  // Check the parameters at time zero
  task automatic check_parameters;
    integer code;
    real    slope;
    assert (vdd > 1.0 && vdd < 2.5) else $fatal(1, "pll_model: vdd %g V", vdd);
    assert (compliance_low > 0.0 && compliance_low < vmid && vmid < compliance_high && compliance_high < vdd)
      else $fatal(1, "pll_model: compliance %g to %g V around vmid %g V", compliance_low, compliance_high, vmid);
    assert (slope_null > 10e-6 && slope_null < 5e-3 && slope_minus60 > 10e-6 && slope_minus60 < 5e-3
            && slope_plus60 > 10e-6 && slope_plus60 < 5e-3)
      else $fatal(1, "pll_model: detector slopes %g, %g, %g A", slope_minus60, slope_null, slope_plus60);
    assert (null_lag > -SLOPE_LAG && null_lag < SLOPE_LAG)
      else $fatal(1, "pll_model: null lag %g s outside the slopes' span", null_lag);
    assert (reset_time > 20e-12 && reset_time < 1e-9) else $fatal(1, "pll_model: reset pulse %g s", reset_time);
    assert (r > 1e3 && r < 1e6) else $fatal(1, "pll_model: R %g Ohm", r);
    assert (c1 > 1e-12 && c1 < 1e-10) else $fatal(1, "pll_model: C1 %g F", c1);
    assert (c2 > 1e-14 && c2 < c1) else $fatal(1, "pll_model: C2 %g F", c2);
    assert (preset_time > 0.0 && preset_time < 1e-5) else $fatal(1, "pll_model: preset time %g s", preset_time);
    assert (startup_time >= 0.0 && startup_time < 1e-5) else $fatal(1, "pll_model: start-up time %g s", startup_time);
    assert (grid_step > 0.0 && grid_start <= compliance_low
            && grid_start + (grid_points - 1) * grid_step >= compliance_high)
      else $fatal(1, "pll_model: band table does not span the compliance");
    assert (grid_start <= table_low && table_low < vmid && vmid < table_high
            && table_high <= grid_start + (grid_points - 1) * grid_step)
      else $fatal(1, "pll_model: fitted span %g to %g V of the band table", table_low, table_high);
    assert (share_at(SOURCE, vmid) > 0.95 && share_at(SOURCE, vmid) < 1.05
            && share_at(SINK, vmid) > 0.95 && share_at(SINK, vmid) < 1.05)
      else $fatal(1, "pll_model: pump currents at vmid are not the fitted slopes' own");

    // The detector's inputs are swapped, so every code must tune downwards at vmid
    for (code = 0; code < CODES; code++) begin
      slope = table_hz(code, vmid + 0.05) - table_hz(code, vmid - 0.05);
      assert (slope < 0.0) else $fatal(1, "pll_model: code %0d tunes upwards at vmid", code);
    end
  endtask

  // Oscillator: frequency against code and vctrl, linear between grid points
  function automatic real table_hz(input integer code, input real volts);
    real    place;
    integer k;
    place = (volts - grid_start) / grid_step;
    k = $floor(place);
    if (k < 0) k = 0;
    if (k > grid_points - 2) k = grid_points - 2;
    return band_hz[code][k] + (place - k) * (band_hz[code][k + 1] - band_hz[code][k]);
  endfunction

  function automatic real oscillator_hz(input real volts);
    if (!en_state || !running) return 0.0;
    return table_hz(band_state, volts);
  endfunction

  // Pump: source and sink current against vctrl, as shares of their values at half the supply
  function automatic real share_at(input integer side, input real volts);
    real    place;
    integer k;
    place = (volts - grid_start) / grid_step;
    k = $floor(place);
    if (k < 0) k = 0;
    if (k > grid_points - 2) k = grid_points - 2;
    place = place - k;
    if (place < 0.0) place = 0.0;
    if (place > 1.0) place = 1.0;
    return pump_share[side][k] + place * (pump_share[side][k + 1] - pump_share[side][k]);
  endfunction

  // Filter: the pump current charges C2 directly and C1 through R, integrated exactly
  function automatic real control_after(input real dt);
    real charge, across, settled, c_total, tau;
    if (preset_state || !en_state) return vmid + (v - vmid) * $exp(-dt / preset_time);
    c_total = c1 + c2;
    tau = r * c1 * c2 / c_total;
    charge = c2 * v + c1 * vz + i_pump * dt;
    settled = i_pump * r * c1 / c_total;
    across = settled + (v - vz - settled) * $exp(-dt / tau);
    return (charge + c1 * across) / c_total;
  endfunction

  function automatic real zero_after(input real dt);
    real charge, across, settled, c_total, tau;
    if (preset_state || !en_state) return vmid + (vz - vmid) * $exp(-dt / preset_time);
    c_total = c1 + c2;
    tau = r * c1 * c2 / c_total;
    charge = c2 * v + c1 * vz + i_pump * dt;
    settled = i_pump * r * c1 / c_total;
    across = settled + (v - vz - settled) * $exp(-dt / tau);
    return (charge - c2 * across) / c_total;
  endfunction

  // Oscillator cycles gained over dt from the present state, by Simpson's rule
  function automatic real cycles_after(input real dt);
    return dt / 6.0 * (oscillator_hz(v) + 4.0 * oscillator_hz(control_after(dt / 2.0))
                       + oscillator_hz(control_after(dt)));
  endfunction

  // Bring the state up to the present time
  task automatic advance;
    real now, dt, gained, v_next;
    now = $realtime * SEC;
    dt = now - t_state;
    if (dt > 0.0) begin
      gained = cycles_after(dt);
      v_next = control_after(dt);
      vz = zero_after(dt);
      v = v_next;
      cycles += gained;
      t_state = now;
    end
    vctrl = v;
    frequency = oscillator_hz(v);
    if (locked && (v < compliance_low || v > compliance_high)) begin
      if (!outside_reported)
        $error("pll_model: vctrl %.4f V outside the pump's compliance %.3f to %.3f V in lock",
               v, compliance_low, compliance_high);
      outside_reported = 1;
    end
    else
      outside_reported = 0;

    // Pull-in from an arbitrary phase after the preset drives vctrl towards a rail for up to a
    // few hundred nanoseconds, where the table's end slopes are held, so the span is judged in lock.
    if (running && locked && (v < table_low || v > table_high)) begin
      if (!outside_table) t_outside = t_state;
      outside_table = 1;
      if (!table_reported && t_state - t_outside > TABLE_GRACE) begin
        $error("pll_model: vctrl %.4f V outside the band table's fitted span %.3f to %.3f V for %.1f ns",
               v, table_low, table_high, (t_state - t_outside) / SEC);
        table_reported = 1;
      end
    end
    else begin
      outside_table = 0;
      table_reported = 0;
    end
    if (running && !$isunknown(band_state))
      assert (frequency > 0.0) else $error("pll_model: oscillator frequency %g Hz", frequency);
  endtask

  // Detector and pump: charge a cycle against lag, its slope linear through three fitted points
  function automatic real slope_at(input real lag);
    if (lag <= -SLOPE_LAG) return slope_minus60;
    if (lag <= null_lag)
      return slope_minus60 + (slope_null - slope_minus60) * (lag + SLOPE_LAG) / (null_lag + SLOPE_LAG);
    if (lag < SLOPE_LAG)
      return slope_null + (slope_plus60 - slope_null) * (lag - null_lag) / (SLOPE_LAG - null_lag);
    return slope_plus60;
  endfunction

  function automatic real slope_integral(input real from_lag, input real to_lag);
    real    points [0:4];
    real    low, high, total;
    integer k;
    points[0] = from_lag < to_lag ? from_lag : to_lag;
    points[4] = from_lag < to_lag ? to_lag : from_lag;
    points[1] = -SLOPE_LAG;
    points[2] = null_lag;
    points[3] = SLOPE_LAG;
    total = 0.0;
    low = points[0];
    for (k = 1; k <= 4; k++) begin
      high = k < 4 ? points[k] : points[4];
      if (high > points[4]) high = points[4];
      if (high > low) begin
        total += (high - low) * (slope_at(low) + slope_at(high)) / 2.0;
        low = high;
      end
    end
    return from_lag < to_lag ? total : -total;
  endfunction

  // Net charge a cycle: zero at the null, falling as the feedback edge lags
  function automatic real fitted_charge(input real lag);
    return -slope_integral(null_lag, lag);
  endfunction

  // Charge of plain tri-state pulses with the outer slopes as source and sink currents
  function automatic real pulse_charge(input real lag);
    return slope_minus60 * (reset_time + (lag < 0.0 ? -lag : 0.0))
         - slope_plus60 * (reset_time + (lag > 0.0 ? lag : 0.0));
  endfunction

  // Set the pump current and place the next divider edge again on the new trajectory
  task automatic set_pump;
    real source, sink;
    source = share_at(SOURCE, v);
    sink = share_at(SINK, v);
    if (!en_state || preset_state) i_pump = 0.0;
    else i_pump = (up ? slope_minus60 * source : 0.0) - (dn ? slope_plus60 * sink : 0.0)
                  + i_correction * (source + sink) / 2.0;
    if (edge_pending) begin
      edge_generation++;
      edge_pending = 0;
    end
    predict_edge();
  endtask

  // Start the reset once both outputs are set. The difference between the fitted charge and
  // the plain pulses' charge flows during the reset pulse, when both switches are on.
  task automatic start_reset;
    real lag;
    lag = t_up - t_dn;
    i_correction = (fitted_charge(lag) - pulse_charge(lag)) / reset_time;
    if (lag - null_lag < LOCK_WINDOW && lag - null_lag > -LOCK_WINDOW) begin
      if (lock_count < LOCK_CYCLES) lock_count++;
    end
    else
      lock_count = 0;
    locked = lock_count >= LOCK_CYCLES;
    resetting = 1;
    -> begin_reset;
  endtask

  // The divided clock sets up, since the pll swaps the detector's inputs
  always @(posedge fb) if (en && ready) begin
    advance();
    if (!up) begin
      up = 1;
      t_up = t_state;
    end
    if (dn && !resetting) start_reset();
    set_pump();
  end

  always @(posedge reference) if (en && ready) begin
    advance();
    if (!dn) begin
      dn = 1;
      t_dn = t_state;
    end
    if (up && !resetting) start_reset();
    set_pump();
  end

  always @(begin_reset) begin
    #(reset_time / SEC);
    advance();
    up = 0;
    dn = 0;
    i_correction = 0.0;
    resetting = 0;
    set_pump();
  end

  // Check that the outputs are never both high much past the reset pulse
  always @(posedge (up && dn)) begin
    #((reset_time + OVERLAP_MARGIN) / SEC);
    assert (!(up && dn)) else $error("pll_model: up and dn both high past the reset pulse");
  end

  // Clear the detector, stop the pump or change the code, once the state is brought up to now
  always @(en or preset or band) if (ready) begin
    advance();
    if (en === 1'b1 && en_state !== 1'b1) begin
      start_generation++;
      start_strobe <= #(startup_time / SEC) start_generation;
    end
    if (!en) running = 0;
    en_state = en;
    preset_state = preset;
    band_state = band;
    if (!en) begin
      up = 0;
      dn = 0;
      i_correction = 0.0;
    end
    if (!en || preset) begin
      lock_count = 0;
      locked = 0;
    end
    set_pump();
  end

  // Oscillator: silent from en until it has started
  always @(start_strobe) if (en_state && start_strobe == start_generation && !running) begin
    advance();
    running = 1;
    set_pump();
  end

  // Check the logic inputs for unknown values once each has been driven. A value set at time
  // zero raises no event, so the tick marks known inputs too.
  logic en_known = 0, preset_known = 0, band_known = 0, reference_known = 0;

  task automatic mark_known_inputs;
    if (!$isunknown(en)) en_known = 1;
    if (!$isunknown(preset)) preset_known = 1;
    if (!$isunknown(band)) band_known = 1;
    if (!$isunknown(reference)) reference_known = 1;
  endtask

  always @(en)
    if (!$isunknown(en)) en_known = 1;
    else if (en_known) $error("pll_model: en is unknown at %.3f ns", $realtime);

  always @(preset)
    if (!$isunknown(preset)) preset_known = 1;
    else if (preset_known) $error("pll_model: preset is unknown at %.3f ns", $realtime);

  always @(band)
    if (!$isunknown(band)) band_known = 1;
    else if (band_known) $error("pll_model: band is unknown at %.3f ns", $realtime);

  always @(reference)
    if (!$isunknown(reference)) reference_known = 1;
    else if (reference_known) $error("pll_model: reference is unknown at %.3f ns", $realtime);

  // Divider: f16 toggles every eighth cycle and fb on each rising f16. The next edge is found
  // within two ticks on the present trajectory and placed to the femtosecond. Every change of the
  // pump current withdraws it and places it again, since each scheduled edge carries its own
  // generation and only the latest one fires.
  task automatic predict_edge;
    real remaining, horizon, delay, step;
    integer k;
    if (edge_pending || !en_state || !running) return;
    remaining = TOGGLE_CYCLES - cycles;
    horizon = 2.0 * TICK_NS * SEC;
    if (oscillator_hz(v) * horizon < 0.5 * remaining) return;
    if (cycles_after(horizon) < remaining) return;

    // Solve for the crossing by Newton's method from the present frequency
    delay = remaining > 0.0 ? remaining / oscillator_hz(v) : 0.0;
    for (k = 0; k < 8; k++) begin
      step = (cycles_after(delay) - remaining) / oscillator_hz(control_after(delay));
      delay -= step;
      if (delay < 0.0) delay = 0.0;
      if (delay > horizon) delay = horizon;
      if (step < 1e-20 && step > -1e-20) break;
    end
    edge_generation++;
    edge_pending = 1;
    edge_strobe <= #(delay / SEC) edge_generation;
  endtask

  always @(edge_strobe) if (edge_pending && edge_strobe == edge_generation) begin
    advance();
    cycles -= TOGGLE_CYCLES;
    edge_pending = 0;
    f16 = !f16;
    if (f16) fb = !fb;
    predict_edge();
  end

  // Set the state as a transient's initial condition does
  task automatic initialize(input real vctrl_volts, input real zero_volts, input real start_cycles);
    advance();
    v = vctrl_volts;
    vz = zero_volts;
    cycles = start_cycles;
    advance();
    set_pump();
  endtask

  // Load, check and tick
  initial begin
    load_parameters();
    check_parameters();
    v = vmid;
    vz = vmid;
    en_state = en;
    running = en === 1'b1;
    preset_state = preset;
    band_state = band;
    ready = 1;
    advance();

    // Follow the pump current's fall towards the compliance ends while a switch is on
    forever begin
      #(TICK_NS);
      mark_known_inputs();
      advance();
      if (up || dn) set_pump();
      predict_edge();
    end
  end

endmodule

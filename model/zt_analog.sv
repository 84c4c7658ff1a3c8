`timescale 1ns / 1fs

// Real-number model of zaptrace-cap's analog part: integrator with its lag, transferred charges,
// I_int and the hysteresis comparator with its delay. It follows the sequencer's outputs and
// nothing else. At every change of those it brings Vint and the level of S up to date, applies
// the charge steps, and schedules the next comparator decision from the closed-form waveform.
module zt_analog_model (
    input  logic SEL_OFF,
    input  logic SEL_REF,
    input  logic SEL_X,
    input  logic DRV_UP,
    input  logic CO1,
    input  logic CO2,
    input  logic DIR,
    input  logic HOLD,
    input  logic RET,
    output logic CMP
);

  localparam real Pi = 3.14159265358979323846;

  // Inputs take effect one time step of the simulator after they change. The sequencer's
  // outputs move in several delta cycles after a CMP edge (the selects and HOLD after the
  // drives), and we must see only where they settle, or a drive edge could be counted as
  // integrated in a half that is hidden.
  localparam real SettleNs = 1e-6;

  // parameters, design values by default
  real vdda_v = 3.3;
  real temp_c = 27.0;
  real i_int_high_a = 2e-6;
  real i_int_low_a = 2e-6;
  real i_int_high_hold_a = 1e-6;
  real i_int_low_hold_a = 1e-6;
  real gbw_hz = 11e6;
  real cint_f = 18e-12;
  real co1_f = 3e-12;
  real co2_f = 3e-12;
  real cs_fixed_f = 8e-12;
  real cs_hold_f = 7e-12;
  real vmid_v = 1.65;
  real thr_rise_v = 1.665;
  real thr_fall_v = 1.635;
  real delay_rise_s = 50e-9;
  real delay_fall_s = 50e-9;
  real vco_v = 3.3;
  real vdrv_v = 3.3;

  // bench values
  real cx_f = 10e-12;
  real cref_f = 15e-12;
  real coff_f = 0.0;
  real cp1_f = 0.0;
  real cp2_f = 5e-12;

  // state: Vint, and S against Vmid
  real vint;
  real vs;
  real updated_s;
  logic comparator;

  // inputs as last applied
  real level_off;
  real level_ref;
  real level_x;
  real level_co1;
  real level_co2;
  logic ramp_up = 1'b1;
  logic held = 1'b0;
  logic started = 1'b0;

  // pending events
  // Initialised where declared, so that setting them raises no event at time 0.
  integer input_changes = 0;
  integer settle_due = 0;
  integer crossing_event = 0;
  integer crossing_wanted = -1;
  integer crossing_due = 0;
  integer crossings = 0;

  initial begin
    void'($value$plusargs("vdda_v=%f", vdda_v));
    void'($value$plusargs("temp_c=%f", temp_c));
    void'($value$plusargs("i_int_high_a=%f", i_int_high_a));
    void'($value$plusargs("i_int_low_a=%f", i_int_low_a));
    void'($value$plusargs("i_int_high_hold_a=%f", i_int_high_hold_a));
    void'($value$plusargs("i_int_low_hold_a=%f", i_int_low_hold_a));
    void'($value$plusargs("gbw_hz=%f", gbw_hz));
    void'($value$plusargs("cint_f=%f", cint_f));
    void'($value$plusargs("co1_f=%f", co1_f));
    void'($value$plusargs("co2_f=%f", co2_f));
    void'($value$plusargs("cs_fixed_f=%f", cs_fixed_f));
    void'($value$plusargs("cs_hold_f=%f", cs_hold_f));
    void'($value$plusargs("vmid_v=%f", vmid_v));
    void'($value$plusargs("thr_rise_v=%f", thr_rise_v));
    void'($value$plusargs("thr_fall_v=%f", thr_fall_v));
    void'($value$plusargs("delay_rise_s=%f", delay_rise_s));
    void'($value$plusargs("delay_fall_s=%f", delay_fall_s));
    void'($value$plusargs("vco_v=%f", vco_v));
    void'($value$plusargs("vdrv_v=%f", vdrv_v));
    void'($value$plusargs("cx_f=%f", cx_f));
    void'($value$plusargs("cref_f=%f", cref_f));
    void'($value$plusargs("coff_f=%f", coff_f));
    void'($value$plusargs("cp1_f=%f", cp1_f));
    void'($value$plusargs("cp2_f=%f", cp2_f));

    if (thr_rise_v < thr_fall_v) $fatal(1, "zt_analog_model: thr_rise_v below thr_fall_v");
    if (gbw_hz <= 0.0 || cint_f <= 0.0) $fatal(1, "zt_analog_model: gbw_hz and cint_f must be positive");

    // power-up state: everything at rest, CMP low so that I_int ramps Vint up
    vint = vmid_v;
    vs = 0.0;
    updated_s = 0.0;
    comparator = 1'b0;
    CMP = 1'b0;
  end

  // capacitance on S and the lag
  function automatic real cs_now(input logic hold);
    return hold ? cs_hold_f : cs_fixed_f + coff_f + cref_f + cx_f + cp2_f;
  endfunction

  function automatic real tau_now(input logic hold);
    return (cint_f + cs_now(hold)) / (2.0 * Pi * gbw_hz * cint_f);
  endfunction

  // I_int into S, positive while it ramps Vint down
  function automatic real i_int_now(input logic up, input logic hold);
    if (up) return -(hold ? i_int_low_hold_a : i_int_low_a);
    return hold ? i_int_high_hold_a : i_int_high_a;
  endfunction

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // Vint and S after dt under the present current: S relaxes to the level that makes the OTA
  // output follow I_int, vs_steady = i/(2 pi GBW Cint), and Vint moves by what S has lost.
  task automatic advance(input real t);
    real dt, tau, ctotal, i, vs_steady, vs_end;
    dt = t - updated_s;
    if (dt > 0.0) begin
      tau = tau_now(held);
      ctotal = cint_f + cs_now(held);
      i = i_int_now(ramp_up, held);
      vs_steady = i * tau / ctotal;
      vs_end = vs_steady + (vs - vs_steady) * $exp(-dt / tau);
      vint = vint - i * dt / cint_f - (vs - vs_steady) * ctotal / cint_f * (1.0 - $exp(-dt / tau));
      vs = vs_end;
    end
    updated_s = t;
  endtask

  // charge into S: S moves at once, Vint only through the OTA
  task automatic inject(input real charge);
    vs = vs + charge / (cint_f + cs_now(held));
  endtask

  // First t >= 0 with g(t) <= 0, where g(t) = distance - approach t + swing (1 - exp(-t/tau)).
  // distance is how far Vint is from the threshold on the side it started, approach the rate at
  // which I_int brings it nearer, and swing what the charge still on S will add, approach (A + tau)
  // in doc/model.rst. Returns -1 when there is no crossing.
  function automatic real crossing_delay(input real distance, input real approach,
                                         input real swing, input real tau);
    real t, g, slope, step;
    integer n;

    slope = -approach + swing / tau;
    if (distance <= 0.0 && slope <= 0.0) return 0.0;

    if (swing < 0.0) begin
      // convex and, where it matters, falling: Newton from zero stays left of the first root
      if (approach < 0.0) begin
        t = tau * $ln(swing / (approach * tau));
        if (t <= 0.0 || distance - approach * t + swing * (1.0 - $exp(-t / tau)) > 0.0) return -1.0;
      end else if (approach == 0.0 && distance + swing > 0.0) begin
        return -1.0;
      end
      t = 0.0;
    end else begin
      // concave: a root only if I_int approaches, and Newton from beyond it converges from the right
      if (approach <= 0.0) return -1.0;
      if (distance <= 0.0) begin
        t = swing > approach * tau ? tau * $ln(swing / (approach * tau)) : 0.0;
        if (distance - approach * t + swing * (1.0 - $exp(-t / tau)) <= 0.0) return 0.0;
      end
      t = (distance + swing) / approach;
    end

    for (n = 0; n < 200; n++) begin
      g = distance - approach * t + swing * (1.0 - $exp(-t / tau));
      slope = -approach + swing / tau * $exp(-t / tau);
      if (slope == 0.0) break;
      step = g / slope;
      t = t - step;
      if (step <= 1e-21 + 1e-15 * t && step >= -(1e-21 + 1e-15 * t)) break;
    end
    return t < 0.0 ? 0.0 : t;
  endfunction

  task automatic schedule_crossing();
    real sigma, threshold, tau, ctotal, i, vs_steady, distance, approach, swing, wait_s;
    sigma = comparator ? 1.0 : -1.0;
    threshold = comparator ? thr_fall_v : thr_rise_v;
    tau = tau_now(held);
    ctotal = cint_f + cs_now(held);
    i = i_int_now(ramp_up, held);
    vs_steady = i * tau / ctotal;
    distance = sigma * (vint - threshold);
    approach = sigma * i / cint_f;
    swing = -sigma * (vs - vs_steady) * ctotal / cint_f;
    wait_s = crossing_delay(distance, approach, swing, tau);
    crossing_event = crossing_event + 1;
    if (wait_s < 0.0) begin
      crossing_wanted = -1;
    end else begin
      crossing_wanted = crossing_event;
      crossing_due <= #(wait_s * 1e9) crossing_event;
    end
  endtask

  // electrode levels as the sequencer sets them
  function automatic real electrode(input logic selected);
    if (selected !== 1'b1) return 0.0;
    if (HOLD === 1'b1) return RET === 1'b1 ? vdrv_v : 0.0;
    return DRV_UP === 1'b1 ? vdrv_v : 0.0;
  endfunction

  // input changes
  always @(SEL_OFF or SEL_REF or SEL_X or DRV_UP or CO1 or CO2 or DIR or HOLD or RET) begin
    input_changes = input_changes + 1;
    settle_due <= #(SettleNs) input_changes;
  end

  always @(settle_due) begin : apply_inputs
    real new_off, new_ref, new_x, new_co1, new_co2;
    logic new_hold;

    advance(now_s());
    new_off = electrode(SEL_OFF);
    new_ref = electrode(SEL_REF);
    new_x = electrode(SEL_X);
    new_co1 = CO1 === 1'b1 ? vco_v : 0.0;
    new_co2 = CO2 === 1'b1 ? vco_v : 0.0;
    new_hold = HOLD === 1'b1;

    // The first inputs are the power-up state, so they move no charge. Charges land with the
    // new HOLD, because the S switch moves at the comparator edge and the edges follow it.
    held = new_hold;
    if (started) begin
      inject(co1_f * (new_co1 - level_co1) + co2_f * (new_co2 - level_co2));
      if (!new_hold)
        inject(coff_f * (new_off - level_off) + cref_f * (new_ref - level_ref)
               + cx_f * (new_x - level_x));
    end
    started = 1'b1;

    level_off = new_off;
    level_ref = new_ref;
    level_x = new_x;
    level_co1 = new_co1;
    level_co2 = new_co2;
    ramp_up = DIR === 1'b1;
    schedule_crossing();
  end

  // comparator decision, and CMP after the delay to the drive edge
  always @(crossing_due) begin
    if (crossing_due == crossing_wanted) begin
      advance(now_s());
      comparator = !comparator;
      crossings = crossings + 1;
      if (comparator) CMP <= #(delay_rise_s * 1e9) 1'b1;
      else CMP <= #(delay_fall_s * 1e9) 1'b0;
      schedule_crossing();
    end
  end

endmodule

`timescale 1s / 1fs
// narkick: real-number model of the cold-start IP at one corner, one VIN and one strap (parameter names and
// units: model/narkick_params.sv). The external parts (C_STO, the boost controller's R_B || C_B, the load's
// R_L || C_L) are in the model, since a real-valued port carries no current.
//
// The storage node, V = VSTO:
//   C dV/dt = I(V),   C = C_STO + [ck] C_pump + [pass] C_B + [load] C_L
//   I(V)   = [ck] I_pump(V) - I_drain(V) - [pass] V / R_B - [load] V / R_L
//   I_drain(V) = [not det1] I_drain0(V) + [det1] I_drain1(V)
// Blocks, each from a run of narkick/extract.py at the corner:
//   ring   f_ck = f(VIN); the pump gets its clock ring_start_periods / f_ck after VIN (or HALT released);
//          no clock, no pump current; HALT stops it               (extract: ring f_ck at VIN)
//   pump   I_pump(V): current into VSTO held at two or more levels, piecewise linear; with two points the
//          Thevenin source (Voc - V) / R_out                       (extract: pump held at VSTO = v1, v2, ...)
//          C_pump: the charge that the pump's own nodes take as VSTO rises, as a capacitance on VSTO while the
//          clock runs (HALT freezes those nodes)                    (extract: pump charging C_STO from a hold)
//   core   DET1 rises at V >= D1_rise + lag1(dV/dt), falls at V <= D1_fall; DET2 likewise
//                                                                  (extract: core trips and lags)
//   drain  I_drain0(V) (table drain) while DET1 is low: ring, psc, core and switches from VSTO, the open
//          switches' leakage into R_B and R_L with it              (extract: drain held below D1)
//          I_drain1(V) (table drain1) while DET1 is high: the same blocks with the pass switch closed, less the
//          current that it passes to R_B (the model's own); near D2 it carries the detectors' second stage
//                                                                  (extract: drain held between D1 and D2)
//   sw     pass = DET1; load = DET2 AND pass (the load closes only after the pass switch); HALT = load.
//          A switch that closes shares charge: V <- (C V + C_x V_x - Q_x) / (C + C_x), charge conserved exactly;
//          Q_x is what the switching itself takes from VSTO (DET's edge, the driver, the switch's own
//          capacitance)                                            (extract: switch events on a charged C_STO)
//          an open C_x decays through its own R_x: V_x <- V_x exp(-dt / (R_x C_x)).
// States: PUMPING (DET1 low) -> PASSED (pass closed) -> READY (load closed, ring halted); below D2_fall the
// load opens and the ring restarts, below D1_fall the pass switch opens.
//
// Integration: each step solves the node exactly with I linearised at the step's start,
//   C dV/dt = I0 - G (V - V0),  G = -dI/dV of the tables' segments and the resistors:
//   V(dt) = V0 + (I0 dt / C) (1 - exp(-x)) / x,  x = G dt / C,
// which is exact within one segment of each table. A step is bounded by count, not by time: it moves V by at
// most DV_MAX, lasts at most RC_FRAC C / |G|, ends on the next point of the pump's and the drain's tables (so that
// no step spans two segments) and on the next threshold (a trip and its lag at the step's slope), on the ring's
// start or at the run's end, so each event falls at the end of a step. A run ends
// t_hold_s after the load closes, or at t_max_s (timed out), or stops the simulation after MAX_STEPS steps.
module narkick (
    input  real vin,         // VIN (V): sets the ring's f_ck
    input  bit  run,         // rising edge: start a run
    input  real vsto0,       // VSTO at the start (V)
    input  bit  kicked,      // the ring runs from the start (the hand-over bench's kicked and settled ring)
    input  bit  passed,      // DET1 high and the pass switch closed from the start, C_B at VSTO (the 10 nF
                             // hand-over at D2)
    output real vsto,        // V(VSTO)
    output real vctl,        // V(VCTL): VSTO while the pass switch is closed, else C_B's own voltage
    output real vload,       // V(VLOAD): VSTO while the load switch is closed, else C_L's own voltage
    output bit  det1, det2, pass, load, halt, ck,
    output real time_s,      // time since the run's start (s)
    output int  steps,
    output bit  done,        // the run ended on its event (READY, held t_hold_s)
    output bit  timed_out,   // the run reached t_max_s first
    // the run's record (times from the run's start)
    output real t_pass_s, v_pass_v, v_passed_v,  // DET1's rise, VSTO there before and after the charge share
    output real t_load_s, vsto_max_v,
    output int  n_pass,      // pass-switch closures
    output bit  pass_reopened  // the pass switch opened after the load had closed
);
  import narkick_pkg::*;
  params p;                  // set by the bench before run rises

  localparam real DV_MAX = 1e-3;        // V: no step moves VSTO by more than 1 mV
  localparam real RC_FRAC = 0.05;       // no step lasts more than 1/20 of C / |G|
  localparam int  MAX_STEPS = 10_000_000;
  localparam real TOL_V = 1e-9;         // a step that ends on a threshold lands within 1 nV of it
  localparam real INF = 1e300;

  real t, v, vb, vl, t_ck;               // t_ck: when the ring next clocks the pump

  function automatic real c_node();
    return p.c_sto_f + (ck ? p.c_pump_f : 0.0) + (pass ? p.c_b_f : 0.0) + (load ? p.c_l_f : 0.0);
  endfunction
  function automatic real i_node(real u);
    return (ck ? p.pump_i.at(u) : 0.0) - (det1 ? p.drain1_i.at(u) : p.drain_i.at(u)) - (pass ? u / p.r_b_ohm : 0.0)
           - (load ? u / p.r_l_ohm : 0.0);
  endfunction
  function automatic real g_node(real u);  // -dI/dV
    return (ck ? -p.pump_i.slope(u) : 0.0) + (det1 ? p.drain1_i.slope(u) : p.drain_i.slope(u))
           + (pass ? 1.0 / p.r_b_ohm : 0.0) + (load ? 1.0 / p.r_l_ohm : 0.0);
  endfunction

  // V(dt) - V0 and the time to move V by dv (INF if the node's asymptote lies short of it)
  function automatic real dv_in(real i0, real g, real c, real dt);
    real x = g * dt / c;
    return i0 * dt / c * ((x > -1e-6 && x < 1e-6) ? 1.0 - x / 2.0 + x * x / 6.0 : (1.0 - $exp(-x)) / x);
  endfunction
  function automatic real t_to(real dv, real i0, real g, real c);
    real y = (i0 == 0.0) ? 0.0 : g * dv / i0;
    if (i0 == 0.0 || dv / i0 <= 0.0 || y >= 1.0) return INF;
    return c * dv / i0 * ((y > -1e-6 && y < 1e-6) ? 1.0 + y / 2.0 + y * y / 3.0 : -$ln(1.0 - y) / y);
  endfunction

  function automatic real min(real a, real b); return a < b ? a : b; endfunction
  function automatic real f_ck(); return p.ring_f.at(vin); endfunction
  function automatic real ring_delay(); return f_ck() > 0.0 ? p.ring_start_periods / f_ck() : INF; endfunction

  // detectors at VSTO's present slope, then the switches (sharing charge as each closes), HALT and the ring
  task automatic settle();
    for (int k = 0; k < 8; k++) begin
      real s = i_node(v) / c_node();
      bit  d1 = det1, d2 = det2, pa = pass, lo = load;
      if (!det1 && v >= p.d1_rise_v + p.d1_lag.at(s) - TOL_V) det1 = 1;
      if (!det2 && v >= p.d2_rise_v + p.d2_lag.at(s) - TOL_V) det2 = 1;
      if (det1 && v <= p.d1_fall_v + TOL_V) det1 = 0;
      if (det2 && v <= p.d2_fall_v + TOL_V) det2 = 0;
      if (det1 && !pass) begin                       // pass closes: C_STO shares with C_B
        n_pass++;
        if (n_pass == 1) begin t_pass_s = t; v_pass_v = v; end
        v = (c_node() * v + p.c_b_f * vb - p.q_pass_c) / (c_node() + p.c_b_f);
        pass = 1;
        if (n_pass == 1) v_passed_v = v;
      end
      if (!det1 && pass) begin pass = 0; vb = v; if (t_load_s >= 0.0) pass_reopened = 1; end
      if (det2 && pass && !load) begin               // load closes: the node shares with C_L
        v = (c_node() * v + p.c_l_f * vl - p.q_load_c) / (c_node() + p.c_l_f);
        load = 1;
        if (t_load_s < 0.0) t_load_s = t;
      end
      if (!(det2 && pass) && load) begin load = 0; vl = v; t_ck = t + ring_delay(); end
      halt = load;
      ck = !halt && f_ck() > 0.0 && t >= t_ck - 1e-15;
      if (d1 == det1 && d2 == det2 && pa == pass && lo == load) return;
    end
    $fatal(1, "narkick: the switches did not settle at t = %g s, VSTO = %g V", t, v);
  endtask

  task automatic show();
    vsto = v;
    vctl = pass ? v : vb;
    vload = load ? v : vl;
    time_s = t;
    if (v > vsto_max_v) vsto_max_v = v;
  endtask

  // one run a rising edge of run: a behavioural process, not logic
  initial forever begin : a_run
    real t_end, c, i0, g, dt, s;
    @(posedge run);
    t = 0.0; v = vsto0; vb = passed ? vsto0 : p.v_b0_v; vl = p.v_l0_v;
    {det1, det2, pass, load, halt, ck, done, timed_out, pass_reopened} = '0;
    {det1, pass} = {passed, passed};
    t_ck = kicked ? 0.0 : ring_delay();
    t_pass_s = -1.0; v_pass_v = -1.0; v_passed_v = -1.0; t_load_s = -1.0;
    vsto_max_v = v; n_pass = 0; steps = 0;
    forever begin
      settle();
      show();
      t_end = (t_load_s >= 0.0) ? t_load_s + p.t_hold_s : p.t_max_s;
      if (t >= t_end - 1e-15) break;
      c = c_node(); i0 = i_node(v); g = g_node(v); s = i0 / c;
      dt = t_end - t;                                           // the run's end
      if (!ck && t_ck > t) dt = min(dt, t_ck - t);             // the ring's start
      dt = min(dt, min(t_to(DV_MAX, i0, g, c), t_to(-DV_MAX, i0, g, c)));
      if (g != 0.0) dt = min(dt, RC_FRAC * c / (g > 0.0 ? g : -g));
      if (ck) dt = min(dt, min(t_to(p.pump_i.above(v) - v, i0, g, c), t_to(p.pump_i.below(v) - v, i0, g, c)));
      dt = min(dt, det1 ? min(t_to(p.drain1_i.above(v) - v, i0, g, c), t_to(p.drain1_i.below(v) - v, i0, g, c))
                        : min(t_to(p.drain_i.above(v) - v, i0, g, c), t_to(p.drain_i.below(v) - v, i0, g, c)));
      if (!det1) dt = min(dt, t_to(p.d1_rise_v + p.d1_lag.at(s) - v, i0, g, c));
      if (!det2) dt = min(dt, t_to(p.d2_rise_v + p.d2_lag.at(s) - v, i0, g, c));
      if (det1) dt = min(dt, t_to(p.d1_fall_v - v, i0, g, c));
      if (det2) dt = min(dt, t_to(p.d2_fall_v - v, i0, g, c));
      /* verilator lint_off ZERODLY */  // dt is 0 when two events fall together
      #(dt);
      /* verilator lint_on ZERODLY */
      v = v + dv_in(i0, g, c, dt);
      if (v > vsto_max_v) vsto_max_v = v;                       // the peak, before a switch at the step's end shares
      if (!pass && p.c_b_f > 0.0) vb = vb * $exp(-dt / (p.r_b_ohm * p.c_b_f));
      if (!load && p.c_l_f > 0.0) vl = vl * $exp(-dt / (p.r_l_ohm * p.c_l_f));
      t = t + dt;
      steps++;
      if (steps >= MAX_STEPS) $fatal(1, "narkick: %0d steps at t = %g s without an end", steps, t);
    end
    timed_out = (t_load_s < 0.0);
    done = !timed_out;
  end
endmodule

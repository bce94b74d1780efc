`timescale 1s / 1fs
// tb_checks: the model against answers known in closed form, each to 1 %. Every case is a cold start from
// VSTO = 0 V; its parameter file is tests/cases/model_<case>.txt (+dir=DIR gives another folder), and the
// expected figure is computed here from that file's values:
//   const_current   I flat, no drain, flat lag:  t_pass = N / f_ck + C_STO (D1 + lag) / I
//   pump_cap        as const_current, with the pump's C_pump while the clock runs:
//                                                t_pass = N / f_ck + (C_STO + C_pump) (D1 + lag) / I
//   thevenin        two pump points (Voc, R):    t_pass = R C_STO ln(Voc / (Voc - D1))
//   passon_cb0      C_B at 0 V:                  V1 = C_STO V0 / (C_STO + C_B)
//   passon_q        C_B at 0 V, the switching taking Q_pass:   V1 = (C_STO V0 - Q_pass) / (C_STO + C_B)
//   passon_cbv      C_B from v_b0_v, decaying through R_B until the pass-on at t_pass:
//                                                V1 = (C_STO V0 + C_B V_B0 exp(-t_pass / (R_B C_B))) / (C_STO + C_B)
//   thevenin_rb     after the pass-on, R_B on the node: t_load - t_pass = R' C' ln((Voc' - V1) / (Voc' - D2 - lag2)),
//                   R' = R || R_B, Voc' = Voc R_B / (R + R_B), C' = C_STO + C_B
//   drain1          I flat, I_drain0 flat under D1, I_drain1 linear in V (slope G) over D1..D2, no C_B or R_B:
//                   t_pass = C_STO D1 / (I - I_drain0(D1)),
//                   t_load - t_pass = (C_STO / G) ln((I - I_drain1(D1)) / (I - I_drain1(D2)))
// Prints PASS or FAIL per case; any FAIL, or a run that timed out, ends with a non-zero exit.
module tb_checks;
  import narkick_pkg::*;
  `include "narkick_dut.svh"

  string dir;
  int fails = 0, cases = 0;

  task automatic run_case(string name, output params p);
    p = new({dir, "/model_", name, ".txt"});
    p.take();
    dut.p = p;
    vin = p.vin_v; vsto0 = 0.0; kicked = 0; passed = 0;
    run = 0;
    #1e-9 run = 1;
    @(posedge done or posedge timed_out);
  endtask

  // the two pump points as a Thevenin source: R = (v2 - v1) / (i1 - i2), Voc = v1 + i1 R
  function automatic void thevenin(params p, output real r, output real voc);
    r = (p.pump_i.x[1] - p.pump_i.x[0]) / (p.pump_i.y[0] - p.pump_i.y[1]);
    voc = p.pump_i.x[0] + p.pump_i.y[0] * r;
  endfunction

  task automatic check(string name, string figure, real got, real want);
    real err = (got - want) / want;
    bit ok = !timed_out && got >= 0.0 && err <= 0.01 && err >= -0.01;
    string verdict = ok ? "PASS" : "FAIL";
    string note = "";
    if (timed_out) note = ", the run timed out";
    if (!ok) fails++;
    cases++;
    $display("%s %s: %s = %.6g, closed form %.6g (%.4f %%)%s", verdict, name, figure, got, want, err * 100.0, note);
  endtask

  initial begin
    params p;
    real r, voc, rp, vocp;
    if (!$value$plusargs("dir=%s", dir)) dir = "tests/cases";

    run_case("const_current", p);
    check("const_current", "t_pass_s", t_pass_s,
          p.ring_start_periods / p.ring_f.at(p.vin_v) + p.c_sto_f * (p.d1_rise_v + p.d1_lag.at(0.0)) / p.pump_i.at(0.0));

    run_case("pump_cap", p);
    check("pump_cap", "t_pass_s", t_pass_s, p.ring_start_periods / p.ring_f.at(p.vin_v)
          + (p.c_sto_f + p.c_pump_f) * (p.d1_rise_v + p.d1_lag.at(0.0)) / p.pump_i.at(0.0));

    run_case("thevenin", p);
    thevenin(p, r, voc);
    check("thevenin", "t_pass_s", t_pass_s, r * p.c_sto_f * $ln(voc / (voc - p.d1_rise_v)));

    run_case("passon_cb0", p);
    check("passon_cb0", "v_passed_v", v_passed_v, p.c_sto_f * v_pass_v / (p.c_sto_f + p.c_b_f));

    run_case("passon_q", p);
    check("passon_q", "v_passed_v", v_passed_v, (p.c_sto_f * v_pass_v - p.q_pass_c) / (p.c_sto_f + p.c_b_f));

    run_case("passon_cbv", p);
    check("passon_cbv", "v_passed_v", v_passed_v, (p.c_sto_f * v_pass_v + p.c_b_f * p.v_b0_v
          * $exp(-t_pass_s / (p.r_b_ohm * p.c_b_f))) / (p.c_sto_f + p.c_b_f));

    run_case("thevenin_rb", p);
    thevenin(p, r, voc);
    rp = r * p.r_b_ohm / (r + p.r_b_ohm);
    vocp = voc * p.r_b_ohm / (r + p.r_b_ohm);
    check("thevenin_rb", "t_load_s - t_pass_s", t_load_s - t_pass_s,
          rp * (p.c_sto_f + p.c_b_f) * $ln((vocp - v_passed_v) / (vocp - p.d2_rise_v - p.d2_lag.at(0.0))));

    run_case("drain1", p);
    check("drain1", "t_pass_s", t_pass_s, p.c_sto_f * p.d1_rise_v / (p.pump_i.at(0.0) - p.drain_i.at(p.d1_rise_v)));
    check("drain1", "t_load_s - t_pass_s", t_load_s - t_pass_s, p.c_sto_f / p.drain1_i.slope(p.d1_rise_v)
          * $ln((p.pump_i.at(0.0) - p.drain1_i.at(p.d1_rise_v)) / (p.pump_i.at(0.0) - p.drain1_i.at(p.d2_rise_v))));

    if (fails > 0) $fatal(1, "model checks: %0d of %0d FAIL", fails, cases);
    $display("model checks: %0d of %0d PASS", cases, cases);
    $finish;
  end
endmodule

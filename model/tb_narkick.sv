`timescale 1s / 1fs
// tb_narkick: one case of the model from one parameter file; prints figures as `name = number` lines.
//   +params=FILE                 the parameter file (model/narkick_params.sv names its lines)
//   +case=coldstart              VSTO from 0 V, the ring started by VIN: t_ready_us, 0 V to the load closed
//   +case=handover               VSTO from D1 - ho_start_below_d1_v with the ring running: t_load_us, from VSTO's
//                                rising crossing of D1 - ho_arm_below_d1_v to the load closed (the hand-over bench)
//   +case=d2                     the 10 nF hand-over at D2 (bench/handover10n.sp): C_STO 10 nF, C_B and C_L 200 pF
//                                (2 % of C_STO), VSTO from D2 - d2_start_below_d2_v with DET1 high, the pass switch
//                                closed, C_B at VSTO and the ring running: t_load_ms and load_periods, from the start
//                                to the load closed
//   +set=name:value[,...]        replaces values of the file (for example c_sto_f:10e-9,c_b_f:200e-12); in the d2
//                                case, its capacitors as well
// A timed-out run prints that it timed out and no t_ready_us, t_load_us or t_load_ms line. As on the benches, the
// time is withheld unless the pass switch closed before the load and stayed closed for t_hold_s after it (and, in
// the hand-over, closed once; in the d2 case, never opened).
module tb_narkick;
  import narkick_pkg::*;
  `include "narkick_dut.svh"

  string path, case_name, set;
  real v_arm, t_arm, t_prev, v_prev;

  // VSTO's rising crossing of the arming level, interpolated within a step (a step moves VSTO by 1 mV at most)
  always @(steps) begin
    if (run && t_arm < 0.0 && steps > 0 && v_prev < v_arm && vsto >= v_arm)
      t_arm = t_prev + (time_s - t_prev) * (v_arm - v_prev) / (vsto - v_prev);
    t_prev = time_s; v_prev = vsto;
  end

  initial begin
    params p;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "usage: +params=FILE +case=coldstart|handover|d2 [+set=name:value]");
    if (!$value$plusargs("case=%s", case_name) || !(case_name == "coldstart" || case_name == "handover"
                                                      || case_name == "d2"))
      $fatal(1, "+case= must be coldstart, handover or d2");
    p = new(path);
    if (case_name == "d2") p.set("c_sto_f:10e-9,c_b_f:200e-12,c_l_f:200e-12");
    if ($value$plusargs("set=%s", set)) p.set(set);
    p.take();
    dut.p = p;
    vin = p.vin_v;
    kicked = (case_name != "coldstart");
    passed = (case_name == "d2");
    vsto0 = (case_name == "handover") ? p.d1_rise_v - p.ho_start_below_d1_v
          : (case_name == "d2") ? p.d2_rise_v - p.d2_start_below_d2_v : 0.0;
    v_arm = (case_name == "handover") ? p.d1_rise_v - p.ho_arm_below_d1_v : -1.0;
    v_prev = vsto0; t_prev = 0.0; t_arm = -1.0;
    #0 run = 1;
    wait (done || timed_out);
    $display("c_sto_f = %g", p.c_sto_f);
    $display("vin_v = %g", vin);
    $display("f_ck_khz = %g", p.ring_f.at(vin) / 1e3);
    $display("steps = %0d", steps);
    $display("vsto_max_v = %.4f", vsto_max_v);
    if (timed_out) begin
      $display("timed out: the load switch did not close by t_max_s = %g s (VSTO %.4f V, DET1 %0d, DET2 %0d)",
               p.t_max_s, vsto, det1, det2);
    end else if (passed) begin
      $display("vsto_start_v = %.6f", vsto0);
      if (n_pass == 0 && !pass_reopened) begin
        $display("t_load_ms = %.6f", t_load_s * 1e3);
        $display("load_periods = %.2f", t_load_s * p.ring_f.at(vin));
      end else $display("t_load_ms withheld: the pass switch opened");
    end else if (kicked) begin
      if (t_arm < 0.0) $fatal(1, "VSTO never crossed the arming level %g V", v_arm);
      $display("t_pass_us = %.4f", (t_pass_s - t_arm) * 1e6);
      $display("pass_late_mv = %.2f", (v_pass_v - p.d1_rise_v) * 1e3);
      if (n_pass == 1 && !pass_reopened) $display("t_load_us = %.4f", (t_load_s - t_arm) * 1e6);
      else $display("t_load_us withheld: the pass switch closed %0d times or reopened after the load closed", n_pass);
    end else begin
      $display("t_pass_us = %.4f", t_pass_s * 1e6);
      $display("v_pass_v = %.6f", v_pass_v);
      $display("v_passed_v = %.6f", v_passed_v);
      if (!pass_reopened) $display("t_ready_us = %.4f", t_load_s * 1e6);
      else $display("t_ready_us withheld: the pass switch reopened after the load closed");
    end
    $finish;
  end
endmodule

// The model's ports as the benches' own variables, and the model itself (included by tb_narkick and tb_checks).
real vin, vsto0, vsto, vctl, vload, time_s, t_pass_s, v_pass_v, v_passed_v, t_load_s, vsto_max_v;
bit  run, kicked, passed, det1, det2, pass, load, halt, ck, done, timed_out, pass_reopened;
int  steps, n_pass;
narkick dut (.*);

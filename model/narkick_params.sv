// narkick_pkg: the model's parameter file and its tables.
//
// The file: plain text, one `name value` a line, SI units, the unit in the name. A line whose first word starts
// with '#' is a comment, and blank lines are skipped; nothing else may follow the value. A missing file, a missing
// name, a name given twice, a name the model does not take, a line that does not parse or a value outside its
// sane range stops the run ($fatal, non-zero exit). There are no defaults.
//
// Scalars                                   sane range
//   vin_v               VIN, the case's TEG input after its 10 ohm            0.05 .. 1.5 V
//   c_sto_f             storage capacitor C_STO                               0.1 pF .. 1 mF
//   c_pump_f            the pump's own charge on VSTO as a capacitance, while the clock runs   0 .. 1 nF
//   q_pass_c, q_load_c  the charge that the pass-on and the load-on take from VSTO beyond C_B, C_L; under 0 where
//                       the switching gives charge to VSTO (the load-on at tt, run M13: -0.05 pC)   -1 .. 1 nC
//   c_b_f, r_b_ohm      boost controller C_B (0 .. 1 uF) and R_B (1 kOhm .. 10 TOhm) on VCTL
//   v_b0_v              C_B's voltage at the start                            0 .. 2 V
//   c_l_f, r_l_ohm      load C_L and R_L on VLOAD (ranges as C_B, R_B)
//   v_l0_v              C_L's voltage at the start                            0 .. 2 V
//   ring_start_periods  ring periods from VIN up (or HALT released) to pump current       0 .. 1e6
//   d1_rise_v, d1_fall_v, d2_rise_v, d2_fall_v   static trips (fall < rise)             0.1 .. 2.5 V
//   ho_start_below_d1_v hand-over: VSTO starts this far below D1's rise       0.01 .. 1 V
//   ho_arm_below_d1_v   hand-over: time counts from VSTO's rising crossing this far below D1 (< start)  0 .. 1 V
//   d2_start_below_d2_v the 10 nF hand-over at D2: VSTO starts this far below D2's rise, the pass switch closed
//                                                                         0.001 .. 1 V
//   t_hold_s            the run goes on this long after the load closes; the pass switch must stay closed  0 .. 1 ms
//   t_max_s             the run stops here unless it ended on its event (it then prints that it timed out)  1 ns .. 1000 s
// Tables, points k = 1, 2, ... (at least two, x strictly rising), piecewise linear between them:
//   ring_<k>_vin_v, ring_<k>_f_hz          f_ck against VIN (0 .. 1 GHz); held at its end values past its ends
//   pump_<k>_vsto_v, pump_<k>_i_a          pump current into VSTO held at VSTO (-1 .. 1 mA); its end segments
//                                          extend past its ends (two points: the Thevenin line)
//   drain_<k>_vsto_v, drain_<k>_i_a        drain from VSTO while DET1 is low (0 .. 1 mA); held at its end values
//   drain1_<k>_vsto_v, drain1_<k>_i_a      drain from VSTO while DET1 is high, less the pass switch's current to
//                                          R_B (0 .. 1 mA); held at its end values
//   d1_lag_<k>_slope_vps, d1_lag_<k>_v     D1's rising lag against VSTO's slope (0 .. 1e9 V/s; -0.5 .. 1 V: under 0
//                                          where a slow ramp trips under d1_rise_v); held at its end values
//   d2_lag_<k>_slope_vps, d2_lag_<k>_v     the same for D2
`timescale 1s / 1fs
package narkick_pkg;

  // (x, y) points, piecewise linear between them; past the ends either the end segments extend or y is held
  class pwl;
    real x[$], y[$];
    bit  extend;
    function new(bit extend_ends); extend = extend_ends; endfunction
    local function int seg(real u);       // left point of the segment that holds u
      int k = 0;
      while (k < x.size() - 2 && u > x[k + 1]) k++;
      return k;
    endfunction
    function real slope(real u);          // dy/dx at u (0 where y is held)
      int k = seg(u);
      if (!extend && (u <= x[0] || u >= x[x.size() - 1])) return 0.0;
      return (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    endfunction
    // the table's next point above (below) u by more than 1 nV; u +- 1 V past the ends, where no segment starts
    function real above(real u);
      foreach (x[k]) if (x[k] > u + 1e-9) return x[k];
      return u + 1.0;
    endfunction
    function real below(real u);
      for (int k = x.size() - 1; k >= 0; k--) if (x[k] < u - 1e-9) return x[k];
      return u - 1.0;
    endfunction
    function real at(real u);
      int k = seg(u);
      if (!extend && u <= x[0]) return y[0];
      if (!extend && u >= x[x.size() - 1]) return y[y.size() - 1];
      return y[k] + (u - x[k]) * (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    endfunction
  endclass

  class params;
    string path;
    local real val[string];
    local int  line_of[string];
    local bit  taken[string];

    real  vin_v, c_sto_f, c_pump_f, q_pass_c, q_load_c, c_b_f, r_b_ohm, v_b0_v, c_l_f, r_l_ohm, v_l0_v, ring_start_periods;
    real  d1_rise_v, d1_fall_v, d2_rise_v, d2_fall_v;
    real  ho_start_below_d1_v, ho_arm_below_d1_v, d2_start_below_d2_v, t_hold_s, t_max_s;
    pwl   ring_f, pump_i, drain_i, drain1_i, d1_lag, d2_lag;

    // reads the file; take() then checks and takes the values (so that a +set override can come between)
    function new(string file);
      int fd, n = 0;
      string line, tok[$];
      real x;
      path = file;
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "%s: cannot open the parameter file", path);
      while ($fgets(line, fd) > 0) begin
        n++;
        split(line, tok);
        if (tok.size() == 0 || tok[0][0] == "#") continue;
        if (tok.size() != 2 || !is_name(tok[0]) || !is_number(tok[1]))
          $fatal(1, "%s line %0d: not `name value`: %s", path, n, line);
        if (val.exists(tok[0])) $fatal(1, "%s line %0d: %s given twice", path, n, tok[0]);
        void'($sscanf(tok[1], "%f", x));
        val[tok[0]] = x;
        line_of[tok[0]] = n;
      end
      $fclose(fd);
    endfunction

    // +set=name:value[,name:value...] replaces values that the file gives (the same checks follow in take())
    function void set(string list);
      int b = 0, c = -1;
      real x;
      for (int i = 0; i <= list.len(); i++) begin
        if (i < list.len() && list[i] == ":") c = i;
        if (i == list.len() || list[i] == ",") begin
          string name = (c > b) ? list.substr(b, c - 1) : "";
          string value = (c > b && c < i - 1) ? list.substr(c + 1, i - 1) : "";
          if (name == "" || !is_number(value)) $fatal(1, "+set=%s: not name:value[,name:value...]", list);
          if (!val.exists(name)) $fatal(1, "+set=%s: %s has no line in %s", list, name, path);
          void'($sscanf(value, "%f", x));
          val[name] = x;
          b = i + 1; c = -1;
        end
      end
    endfunction

    function void take();
      vin_v              = get("vin_v", 0.05, 1.5);
      c_sto_f            = get("c_sto_f", 1e-13, 1e-3);
      c_pump_f           = get("c_pump_f", 0.0, 1e-9);
      q_pass_c           = get("q_pass_c", -1e-9, 1e-9);
      q_load_c           = get("q_load_c", -1e-9, 1e-9);
      c_b_f              = get("c_b_f", 0.0, 1e-6);
      r_b_ohm            = get("r_b_ohm", 1e3, 1e13);
      v_b0_v             = get("v_b0_v", 0.0, 2.0);
      c_l_f              = get("c_l_f", 0.0, 1e-6);
      r_l_ohm            = get("r_l_ohm", 1e3, 1e13);
      v_l0_v             = get("v_l0_v", 0.0, 2.0);
      ring_start_periods = get("ring_start_periods", 0.0, 1e6);
      d1_rise_v          = get("d1_rise_v", 0.1, 2.5);
      d1_fall_v          = get("d1_fall_v", 0.1, 2.5);
      d2_rise_v          = get("d2_rise_v", 0.1, 2.5);
      d2_fall_v          = get("d2_fall_v", 0.1, 2.5);
      ho_start_below_d1_v = get("ho_start_below_d1_v", 0.01, 1.0);
      ho_arm_below_d1_v  = get("ho_arm_below_d1_v", 0.0, 1.0);
      d2_start_below_d2_v = get("d2_start_below_d2_v", 1e-3, 1.0);
      t_hold_s           = get("t_hold_s", 0.0, 1e-3);
      t_max_s            = get("t_max_s", 1e-9, 1e3);
      ring_f  = get_table("ring", "vin_v", "f_hz", 0.0, 1.5, 0.0, 1e9, 0);
      pump_i  = get_table("pump", "vsto_v", "i_a", 0.0, 3.0, -1e-3, 1e-3, 1);
      drain_i = get_table("drain", "vsto_v", "i_a", 0.0, 3.0, 0.0, 1e-3, 0);
      drain1_i = get_table("drain1", "vsto_v", "i_a", 0.0, 3.0, 0.0, 1e-3, 0);
      d1_lag  = get_table("d1_lag", "slope_vps", "v", 0.0, 1e9, -0.5, 1.0, 0);
      d2_lag  = get_table("d2_lag", "slope_vps", "v", 0.0, 1e9, -0.5, 1.0, 0);
      if (d1_fall_v >= d1_rise_v) $fatal(1, "%s: d1_fall_v must lie below d1_rise_v", path);
      if (d2_fall_v >= d2_rise_v) $fatal(1, "%s: d2_fall_v must lie below d2_rise_v", path);
      if (ho_arm_below_d1_v >= ho_start_below_d1_v)
        $fatal(1, "%s: ho_arm_below_d1_v must be less than ho_start_below_d1_v", path);
      foreach (val[name]) if (!taken.exists(name))
        $fatal(1, "%s line %0d: the model takes no parameter %s", path, line_of[name], name);
    endfunction

    local function real get(string name, real lo, real hi);
      if (!val.exists(name)) $fatal(1, "%s: no line for %s", path, name);
      if (val[name] < lo || val[name] > hi)
        $fatal(1, "%s line %0d: %s %g lies outside its sane range %g .. %g", path, line_of[name], name,
               val[name], lo, hi);
      taken[name] = 1;
      return val[name];
    endfunction

    local function pwl get_table(string stem, string xn, string yn, real xlo, real xhi, real ylo, real yhi,
                                   bit extend_ends);
      pwl t = new(extend_ends);
      int k = 1;
      while (val.exists($sformatf("%s_%0d_%s", stem, k, xn)) || val.exists($sformatf("%s_%0d_%s", stem, k, yn)))
      begin
        t.x.push_back(get($sformatf("%s_%0d_%s", stem, k, xn), xlo, xhi));
        t.y.push_back(get($sformatf("%s_%0d_%s", stem, k, yn), ylo, yhi));
        if (k > 1 && t.x[k - 1] <= t.x[k - 2])
          $fatal(1, "%s: %s_%0d_%s does not rise above point %0d", path, stem, k, xn, k - 1);
        k++;
      end
      if (t.x.size() < 2) $fatal(1, "%s: table %s needs two points or more (%s_1_%s, ...)", path, stem, stem, xn);
      return t;
    endfunction

    local static function void split(string s, ref string tok[$]);
      int b = -1;
      tok.delete();
      for (int i = 0; i <= s.len(); i++) begin
        bit blank = (i == s.len()) || s[i] == " " || s[i] == "\t" || s[i] == "\n" || s[i] == "\r";
        if (!blank && b < 0) b = i;
        if (blank && b >= 0) begin tok.push_back(s.substr(b, i - 1)); b = -1; end
      end
    endfunction

    local static function bit is_name(string s);
      foreach (s[i]) if (!((s[i] >= "a" && s[i] <= "z") || (s[i] >= "0" && s[i] <= "9") || s[i] == "_")) return 0;
      return 1;
    endfunction

    // [+-] digits [. digits] [(e|E) [+-] digits], at least one digit before the exponent
    local static function bit is_number(string s);
      int i = 0, d = 0, n = s.len();
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; d++; end
      if (i < n && s[i] == ".") begin
        i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; d++; end
      end
      if (d == 0) return 0;
      if (i < n && (s[i] == "e" || s[i] == "E")) begin
        i++; d = 0;
        if (i < n && (s[i] == "+" || s[i] == "-")) i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; d++; end
        if (d == 0) return 0;
      end
      return i == n;
    endfunction
  endclass

endpackage

psc's series resistor alone: its resistance over temperature and its thermal noise (one-off checks)
* res_xhigh_po_0p35, L = 262 um (psc's RS, 1.5 MOhm). The kit's body resistor is a voltage-dependent expression,
* which ngspice evaluates without the model's tc1/tc2 (tools facts): this deck prints the resistance that
* ngspice gives at 0, 27 and 70 C beside the one that the model's own coefficients give
* (tc1 = -1.47e-3 - 5e-7 rs, rs = 2000 ohm/sq body sheet resistance at tt; tc2 = 2.7e-6; tnom = 25),
* and the noise density across it at 1 kHz against 4 k T R.
* Run in a folder whose corner.spice holds the kit's .lib line (as make block writes it) and an empty cells.spice:
*   ngspice -b bench/block/res.sp
.include corner.spice
.include cells.spice
.options gmin=1e-15 abstol=1e-15
V1 a 0 dc 0.1 ac 1
XRS a b 0 sky130_fd_pr__res_xhigh_po_0p35 L=262 mult=1 m=1
Vm b 0 dc 0
* noise: the resistor loaded by 1 pF, source shorted in noise terms (ideal source)
V2 c 0 dc 0 ac 1
XRN c d 0 sky130_fd_pr__res_xhigh_po_0p35 L=262 mult=1 m=1
Cn d 0 1p
.control
set num_threads=1
foreach t 0 27 70
  set temp = $t
  op
  let r = 0.1 / i(vm)
  let rmeg = r / 1e6
  echo "r_mohm at $t C = $&rmeg"
  set r_$t = $&r
end
* the model's coefficients about 25 C, referred to the 27 C figure
let tc1 = -1.47e-3 - 5e-7 * 2000
let tc2 = 2.7e-6
let f27 = 1 + tc1 * 2 + tc2 * 4
let f0 = (1 + tc1 * (-25) + tc2 * 625) / f27
let f70 = (1 + tc1 * 45 + tc2 * 2025) / f27
let r0m = $r_27 * f0 / 1e6
let r70m = $r_27 * f70 / 1e6
echo "r_0c_model_tc_mohm = $&r0m"
echo "r_70c_model_tc_mohm = $&r70m"
set temp = 27
noise v(d) V2 dec 1 1k 1k
let vn = onoise_spectrum
let vth = sqrt(4 * 1.380649e-23 * 300.15 * $r_27)
let vnn = vn * 1e9
let vthn = vth * 1e9
echo "noise_1k_nv = $&vnn"
echo "noise_4ktr_nv = $&vthn"
.endc
.end

cosim_smoke  trim search of ldo_trim_digital in ngspice with Icarus
* -----------------------------------------------------------------------------
* cosim_smoke.sp  d_cosim check of the trim logic
* -----------------------------------------------------------------------------

* Run from the repository root after make logic, with $ROOT replaced in this
* deck and in the subcircuit (ngspice reads no environment in model strings):
*   mkdir -p build/logic/smoke
*   for f in spice/ldo_trim_digital.spice tests/cases/cosim_smoke.sp; do
*     sed "s|\$ROOT/spice|$PWD/build/logic/smoke|; s|\$ROOT|$PWD|g" $f > build/logic/smoke/${f##*/}
*   done
*   ngspice -b build/logic/smoke/cosim_smoke.sp

.include $ROOT/spice/ldo_trim_digital.spice

.param   vddl = 1.2
.csparam vddl = {vddl}

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

vvddl vddl 0 {vddl}
vvss  vss  0 0

* Clock rises at 0.5 us plus whole microseconds, so the PWL edges below fall
* between clock edges.
vclk clk 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 1.0u 0 1.005u {vddl})
ven  en    0 pwl(0 0 2.0u 0 2.005u {vddl})
vovr ovr   0 pwl(0 0 82u 0 82.005u {vddl} 86u {vddl} 86.005u 0)

* OVR_CODE 00011
voc4 oc4 0 0
voc3 oc3 0 0
voc2 oc2 0 0
voc1 oc1 0 {vddl}
voc0 oc0 0 {vddl}

* Decisions for code 13 (01101), taken at 38.5, 48.5, 58.5, 68.5 and 78.5 us:
* VOUT above, below, below, above, below TRIM_REF
vcmp cmp 0 pwl(0 {vddl} 43.5u {vddl} 43.505u 0 63.5u 0 63.505u {vddl}
+ 73.5u {vddl} 73.505u 0)

* -----------------------------------------------------------------------------
* Logic and its loads
* -----------------------------------------------------------------------------

xtrim vddl vss clk rst_n en ovr oc4 oc3 oc2 oc1 oc0 cmp
+ code4 code3 code2 code1 code0 done strb ldo_trim_digital

cload4 code4 0 5f
cload3 code3 0 5f
cload2 code2 0 5f
cload1 code1 0 5f
cload0 code0 0 5f
cloadd done  0 5f
cloads strb  0 5f

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
set num_threads=1
save done strb code4 code3 code2 code1 code0 en
tran 10n 90u

* Code as a number
let code = 16 * (v(code4) gt 0.6) + 8 * (v(code3) gt 0.6) + 4 * (v(code2) gt 0.6) + 2 * (v(code1) gt 0.6) + (v(code0) gt 0.6)

* A failed measure keeps its old value, so each starts at -1
let t_en = -1
let t_done = -1
let t_strb1 = -1
let t_strb5 = -1
let t_strb5f = -1
let strobe_area = -1
let code_trimmed = -1
let code_override = -1
let code_after = -1
let done_after = -1
meas tran t_en     when v(en)=0.6   rise=1
meas tran t_done   when v(done)=0.6 rise=1
meas tran t_strb1  when v(strb)=0.6 rise=1
meas tran t_strb5  when v(strb)=0.6 rise=5
meas tran t_strb5f when v(strb)=0.6 fall=5
meas tran strobe_area   integ v(strb) from=0 to=90u
meas tran code_trimmed  find code    at=81u
meas tran code_override find code    at=84u
meas tran code_after    find code    at=89u
meas tran done_after    find v(done) at=89u

let done_after_en_us   = (t_done - t_en) * 1e6
let first_strobe_us    = (t_strb1 - t_en) * 1e6
let strobe_span_us     = (t_strb5 - t_strb1) * 1e6
let strobe_width_us    = (t_strb5f - t_strb5) * 1e6
let strobes            = strobe_area / (vddl * 1u)
echo "done_after_en_us = $&done_after_en_us"
echo "first_strobe_us = $&first_strobe_us"
echo "strobe_span_us = $&strobe_span_us"
echo "strobe_width_us = $&strobe_width_us"
echo "strobes = $&strobes"

* EN rises half a cycle before a clock edge: 2 synchroniser edges, the start
* edge, 24 start cycles, 5 bits of 10 cycles and the confirm cycle
let failures = 0
if abs(done_after_en_us - 77.5) gt 0.05
  let failures = failures + 1
end
if abs(first_strobe_us - 35.5) gt 0.05
  let failures = failures + 1
end
if abs(strobe_span_us - 40) gt 0.05
  let failures = failures + 1
end
if abs(strobe_width_us - 1) gt 0.05
  let failures = failures + 1
end
if abs(strobes - 5) gt 0.1
  let failures = failures + 1
end
if code_trimmed ne 13 or code_override ne 3 or code_after ne 13 or done_after lt 0.6
  let failures = failures + 1
end
echo "failures = $&failures"
if failures gt 0
  quit 1
end
.endc

.end

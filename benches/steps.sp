* steps bench: VOUT at every trim code
* -----------------------------------------------------------------------------
* steps.sp  VOUT of the analog part at all 32 codes
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=1m
.param t_code=8u t_first=60u

* Code 0 is read 66 us after EN, once the start-up and the droop path's hold
* (25 us) are over; read at 36 us it sat 1.8 mV high.
.csparam t_code  = {t_code}
.csparam t_first = {t_first}
.csparam t_stop  = {t_first + 33 * t_code}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vvin    vin 0 pwl(0 0 1u {vdd})
Vvddl   vddl_src 0 {vddl}
Rvddl   vddl_src vddl 2
* A stiff 2 Ohm feed with no capacitance stalls the time step; a capacitor stands
* for the decoupling that every logic supply pin has (10 pF).
xvddl_decap vddl 0 cap_cmim w=82u l=82u
Vvref   vref_src 0 1.1
Rvref   vref_src vref 10k
Vtref   tref_src 0 1.2
Rtref   tref_src tref 10k
Ven     en_src 0 pwl(0 0 2u 0 2.001u {vddl})
Ren     en_src en 100
Vstrb   strb 0 0

* -----------------------------------------------------------------------------
* Code counter: code n is held from t_first + n t_code, 10 ns edges
* -----------------------------------------------------------------------------
* With 1 ns code edges ngspice stopped at ff_hot on a rising edge of CODE0;
* 10 ns is still far inside a code step of 8 us.

Vc0     c0_src 0 pulse(0 {vddl} {t_first + t_code} 10n 10n {t_code - 10n} {2 * t_code})
Vc1     c1_src 0 pulse(0 {vddl} {t_first + 2 * t_code} 10n 10n {2 * t_code - 10n} {4 * t_code})
Vc2     c2_src 0 pulse(0 {vddl} {t_first + 4 * t_code} 10n 10n {4 * t_code - 10n} {8 * t_code})
Vc3     c3_src 0 pulse(0 {vddl} {t_first + 8 * t_code} 10n 10n {8 * t_code - 10n} {16 * t_code})
Vc4     c4_src 0 pulse(0 {vddl} {t_first + 16 * t_code} 10n 10n {16 * t_code - 10n} {32 * t_code})
Rc0     c0_src c0 100
Rc1     c1_src c1 100
Rc2     c2_src c2 100
Rc3     c3_src c3 100
Rc4     c4_src c4 100

* -----------------------------------------------------------------------------
* Regulator, rail capacitance and load
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vout vref tref en c4 c3 c2 c1 c0 strb cmp ldo_analog
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
Bload   vout 0 i={iload} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
save v(vout)
tran 20n $&t_stop
let code = 0
while code < 32
  let t_end = $&t_first + (code + 1) * $&t_code - 10n
  let t_start = t_end - 1u
  meas tran vout_now avg v(vout) from=$&t_start to=$&t_end
  echo "vout_code$&code = $&vout_now"
  let code = code + 1
end
.endc
.end

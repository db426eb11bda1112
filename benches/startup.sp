* startup bench: regulator start from EN and from the VIN ramp
* -----------------------------------------------------------------------------
* startup.sp  start-up time and peak with the override code
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param rload=12k
.param t_vin=0 t_rise=0.1u t_en=5u t_stop=45u t_off=10u
.param vddl_on=1
.param t_ref   = {max(t_en, t_vin + 0.1u)}
.param t_final = {t_stop - 5u}

.csparam t_ref   = {t_ref}
.csparam t_final = {t_final}
.csparam t_stop  = {t_stop}
.csparam t_off   = {t_off}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vvin    vin 0 pulse(0 {vdd} {t_vin} {t_rise} 0.1u 1 2)
Vvddl   vddl_src 0 {vddl * vddl_on}
Rvddl   vddl_src vddl 2
* A stiff 2 Ohm feed with no capacitance stalls the time step; a capacitor stands
* for the decoupling that every logic supply pin has (10 pF).
xvddl_decap vddl 0 cap_cmim w=82u l=82u
Vvref   vref_src 0 1.1
Rvref   vref_src vref 10k
Vtref   tref_src 0 1.2
Rtref   tref_src tref 10k
Ven     en_src 0 pulse(0 {vddl} {t_en} 1n 1n 1 2)
Ren     en_src en 100
Vstrb   strb 0 0
Vcode4  c4 0 {vddl * vddl_on}
Vcode3  c3 0 0
Vcode2  c2 0 0
Vcode1  c1 0 0
Vcode0  c0 0 0

* -----------------------------------------------------------------------------
* Regulator, rail capacitance and load
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vout vref tref en c4 c3 c2 c1 c0 strb cmp ldo_analog
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
Rload   vout 0 {rload}

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
save v(vout) v(xdut.x) v(xdut.xopen.y) v(xdut.xopen.xcore.f)

* Settling is the last exit from the 2% band after the later of the EN edge
* and the end of the VIN ramp. A run that ends outside the band counts as
* settling for all of the run after that edge.

* -----------------------------------------------------------------------------
* VIN first, EN 5 us later
* -----------------------------------------------------------------------------

tran 10n $&t_stop 0 10n
wrdata startup_waves.txt v(vout) v(xdut.x) v(xdut.xopen.y) v(xdut.xopen.xcore.f)
let t_ref = $&t_ref
meas tran final_vin_first avg v(vout) from=$&t_final to=$&t_stop
meas tran top_vin_first max v(vout) from=0 to=$&t_stop
let settle_vin_first = $&t_stop - t_ref
if final_vin_first gt 1.1 and final_vin_first lt 1.3
  let band = abs(v(vout) / final_vin_first - 1)
  let band_end = band[length(band) - 1]
  meas tran exit_vin_first when band=0.02 cross=last from=0 to=$&t_stop
  if band_end lt 0.02
    let settle_vin_first = exit_vin_first - t_ref
  end
  if settle_vin_first lt 0
    let settle_vin_first = 0
  end
end
let settle_vin_first_us = 1e6 * settle_vin_first
let peak_vin_first_pct  = 100 * (top_vin_first - final_vin_first) / final_vin_first
echo "vout_final_vin_first_v = $&final_vin_first"
if final_vin_first gt 1.1 and final_vin_first lt 1.3
  echo "settle_vin_first_us = $&settle_vin_first_us"
  echo "peak_vin_first_pct = $&peak_vin_first_pct"
else
  echo "VOUT ends at $&final_vin_first V with VIN first, not in regulation"
end
set settle_vin_first = $&settle_vin_first_us
set peak_vin_first   = $&peak_vin_first_pct
set final_vin_first  = $&final_vin_first

* -----------------------------------------------------------------------------
* EN first, VIN ramps 1 us later
* -----------------------------------------------------------------------------

alterparam t_en=0
alterparam t_vin=1u
reset
tran 10n $&t_stop 0 10n
let t_ref = $&t_ref
meas tran final_en_first avg v(vout) from=$&t_final to=$&t_stop
meas tran top_en_first max v(vout) from=0 to=$&t_stop
let settle_en_first = $&t_stop - t_ref
if final_en_first gt 1.1 and final_en_first lt 1.3
  let band = abs(v(vout) / final_en_first - 1)
  let band_end = band[length(band) - 1]
  meas tran exit_en_first when band=0.02 cross=last from=0 to=$&t_stop
  if band_end lt 0.02
    let settle_en_first = exit_en_first - t_ref
  end
  if settle_en_first lt 0
    let settle_en_first = 0
  end
end
let settle_en_first_us = 1e6 * settle_en_first
let peak_en_first_pct  = 100 * (top_en_first - final_en_first) / final_en_first
echo "vout_final_en_first_v = $&final_en_first"
if final_en_first gt 1.1 and final_en_first lt 1.3
  echo "settle_en_first_us = $&settle_en_first_us"
  echo "peak_en_first_pct = $&peak_en_first_pct"
else
  echo "VOUT ends at $&final_en_first V with EN first, not in regulation"
end

* -----------------------------------------------------------------------------
* Worst of the two cases
* -----------------------------------------------------------------------------

let settle_us = $settle_vin_first
if settle_en_first_us gt settle_us
  let settle_us = settle_en_first_us
end
let peak_pct = $peak_vin_first
if peak_en_first_pct gt peak_pct
  let peak_pct = peak_en_first_pct
end

* A case that ends out of regulation leaves both figures unprinted, so the
* row fails
if $final_vin_first gt 1.1 and $final_vin_first lt 1.3 and final_en_first gt 1.1 and final_en_first lt 1.3
  echo "settle_us = $&settle_us"
  echo "peak_pct = $&peak_pct"
end

* -----------------------------------------------------------------------------
* EN low through a 1 us VIN ramp, no load
* -----------------------------------------------------------------------------

* Only the divider loads VOUT here, so that the leakage of the pass device
* at ff_hot shows. Each figure starts from -1 and stays there when its
* measure fails or the transient stops short, because ngspice then takes
* the maximum over the part that ran. A figure left at -1 is not printed.

alterparam t_vin=0
alterparam t_rise=1u
alterparam t_en=1
alterparam rload=1e12

alterparam vddl_on=1
reset
tran 10n $&t_off 0 10n
let off_present = -1
meas tran off_present max v(vout) from=0 to=$&t_off
if time[length(time) - 1] lt 0.999 * $&t_off
  let off_present = -1
end
if off_present ge 0
  echo "off_vout_present_v = $&off_present"
end
set off_present = $&off_present

alterparam vddl_on=0
reset
tran 10n $&t_off 0 10n
let off_absent = -1
meas tran off_absent max v(vout) from=0 to=$&t_off
if time[length(time) - 1] lt 0.999 * $&t_off
  let off_absent = -1
end
if off_absent ge 0
  echo "off_vout_absent_v = $&off_absent"
end

let off_vout = $off_present
if off_absent gt off_vout
  let off_vout = off_absent
end
if $off_present ge 0 and off_absent ge 0
  echo "off_vout_v = $&off_vout"
end
.endc
.end

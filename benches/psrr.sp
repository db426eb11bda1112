* psrr bench: supply rejection of the regulator at 100 kHz
* -----------------------------------------------------------------------------
* psrr.sp  VIN to VOUT rejection and pass gate tracking
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=10m
.param ripple=20m f_ripple=100k
.param t_load=20u t_ripple=40u t_start=50u t_stop=90u

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

* The ripple is a sine in series with the supply ramp, so v(vin) carries both
Vvin    vin_dc 0 pwl(0 0 1u {vdd})
Vripple vin vin_dc sin(0 {ripple} {f_ripple} {t_ripple})
Vvddl   vddl_src 0 {vddl}
Rvddl   vddl_src vddl 2
Vvref   vref_src 0 1.1
Rvref   vref_src vref 10k
Vtref   tref_src 0 1.2
Rtref   tref_src tref 10k
Ven     en_src 0 pwl(0 0 2u 0 2.001u {vddl})
Ren     en_src en 100
Vstrb   strb 0 0
Vcode4  c4 0 {vddl}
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

* The regulator starts at 0.1 mA and takes the full load at t_load. The sink
* follows VOUT below 0.2 V, so that the rail is not driven negative before
* the pass device turns on.
Vsink   sink 0 pwl(0 0.1m {t_load} 0.1m {t_load + 100n} {iload})
Bload   vout 0 i=v(sink) * tanh(max(v(vout), 0) / 0.1)

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.csparam f_ripple = {f_ripple}
.csparam t_ripple = {t_ripple}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}

.control
save v(vin) v(vout) v(xdut.xopen.y)
tran 10n $&t_stop 0 10n

* The DC operating point of this circuit is bistable and the solver falls
* back to a state with the regulator off, so the rejection is taken from a
* transient. The 100 kHz part of each node is its correlation with sine and
* cosine over whole periods, after the straight line through the means of
* the two halves of the window is taken off, so that a slow drift of VOUT
* does not read as ripple.
let t_quiet = $&t_ripple - 5u
let t_mid = ($&t_start + $&t_stop) / 2
let span = $&t_stop - $&t_start
meas tran vout_loaded avg v(vout) from=$&t_quiet to=$&t_ripple

* drift of VOUT and Y
meas tran vout_early avg v(vout) from=$&t_start to=$&t_mid
meas tran vout_late  avg v(vout) from=$&t_mid to=$&t_stop
meas tran y_early    avg v(xdut.xopen.y) from=$&t_start to=$&t_mid
meas tran y_late     avg v(xdut.xopen.y) from=$&t_mid to=$&t_stop
let vout_slope = (vout_late - vout_early) / (span / 2)
let y_slope    = (y_late - y_early) / (span / 2)
let vout_flat  = v(vout) - vout_slope * (time - t_mid)
let y_flat     = v(xdut.xopen.y) - y_slope * (time - t_mid)

* correlation at the ripple frequency
let phase    = 2 * pi * $&f_ripple * time
let vin_sin  = v(vin) * sin(phase)
let vin_cos  = v(vin) * cos(phase)
let vout_sin = vout_flat * sin(phase)
let vout_cos = vout_flat * cos(phase)
let y_sin    = y_flat * sin(phase)
let y_cos    = y_flat * cos(phase)
meas tran in_s  integ vin_sin  from=$&t_start to=$&t_stop
meas tran in_c  integ vin_cos  from=$&t_start to=$&t_stop
meas tran out_s integ vout_sin from=$&t_start to=$&t_stop
meas tran out_c integ vout_cos from=$&t_start to=$&t_stop
meas tran y_s   integ y_sin    from=$&t_start to=$&t_stop
meas tran y_c   integ y_cos    from=$&t_start to=$&t_stop

* amplitudes and ratios
let vin_amp   = 2 / span * sqrt(in_s^2 + in_c^2)
let vout_amp  = 2 / span * sqrt(out_s^2 + out_c^2)
let y_amp     = 2 / span * sqrt(y_s^2 + y_c^2)
let psrr_db   = -db(vout_amp / vin_amp)
let vy_vin    = y_amp / vin_amp
let ripple_mv = 1000 * vin_amp
let drift_mv  = 1000 * (vout_late - vout_early)

* A regulator out of regulation gives no rejection figures, so the row fails
echo "vout_loaded_v = $&vout_loaded"
echo "vout_drift_mv = $&drift_mv"
echo "ripple_in_mv = $&ripple_mv"
if vout_loaded gt 1.1 and vout_loaded lt 1.3
  echo "psrr_100k_db = $&psrr_db"
  echo "vy_vin_100k = $&vy_vin"
else
  echo "VOUT is $&vout_loaded V under load, not in regulation"
end
.endc
.end

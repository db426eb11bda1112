* loadstep bench: VOUT response to load steps with 100 ns edges
* -----------------------------------------------------------------------------
* loadstep.sp  undershoot, overshoot and ringing of VOUT
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param i_low=0.1m i_high=10m
.param t_up=50u t_down=70u t_stop=90u t_edge=100n

.csparam t_up   = {t_up}
.csparam t_down = {t_down}
.csparam t_stop = {t_stop}
.csparam t_edge = {t_edge}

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
Vcode4  c4 0 {vddl}
Vcode3  c3 0 0
Vcode2  c2 0 0
Vcode1  c1 0 0
Vcode0  c0 0 0

* -----------------------------------------------------------------------------
* Regulator, rail capacitance and stepped load
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vout vref tref en c4 c3 c2 c1 c0 strb cmp ldo_analog
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u

* The load fades out below 0.2 V, as a real sink would, so that the rail is
* not pulled below ground before the pass device turns on.
Vsink   sink 0 pwl(0 {i_low} {t_up} {i_low} {t_up + t_edge} {i_high}
+                  {t_down} {i_high} {t_down + t_edge} {i_low})
Bload   vout 0 i=v(sink) * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
* Only the last 10 us before the rising edge and what follows are kept
let t_keep   = $&t_up - 10u
let t_before = $&t_up - 1u
let t_hold   = $&t_down - 1u
let t_ring   = $&t_down - 5u
let t_tail   = $&t_stop - 5u

* -----------------------------------------------------------------------------
* 0.1 to 10 mA and back
* -----------------------------------------------------------------------------

save v(vout) v(xdut.x) v(xdut.xopen.y) v(xdut.xopen.xcore.f)
+ @n.xdut.xopen.xcore.xmd.nsg13_hv_nmos[ids]
tran 5n $&t_stop $&t_keep 5n
wrdata loadstep_waves.txt v(vout) v(xdut.x) v(xdut.xopen.y) v(xdut.xopen.xcore.f)
+ @n.xdut.xopen.xcore.xmd.nsg13_hv_nmos[ids]

meas tran vout_settled avg v(vout) from=$&t_keep   to=$&t_before
meas tran vout_light   avg v(vout) from=$&t_before to=$&t_up
meas tran vout_low     min v(vout) from=$&t_up     to=$&t_down
meas tran vout_heavy   avg v(vout) from=$&t_hold   to=$&t_down
meas tran vout_high    max v(vout) from=$&t_down   to=$&t_stop
let undershoot = 1000 * (vout_light - vout_low)
let overshoot  = 1000 * (vout_high - vout_heavy)
let drift_mv   = 1000 * (vout_light - vout_settled)
echo "vout_light_v = $&vout_light"
echo "vout_heavy_v = $&vout_heavy"
echo "vout_drift_mv = $&drift_mv"

* A regulator out of regulation before the step gives no figures, so the rows fail
if vout_light gt 1.1 and vout_light lt 1.3
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
else
  echo "VOUT is $&vout_light V at light load, not in regulation"
end

* -----------------------------------------------------------------------------
* Ring check, 1 to 1.1 mA and back
* -----------------------------------------------------------------------------

* On each edge the first extremum is the peak deviation from the value that
* VOUT settles to at the end of that hold (the last 5 us), and the second is
* the largest deviation on the other side after the first peak. ring_ratio
* is the larger of second over first on the two edges. A response without
* overshoot gives 0, an underdamped second-order loop exp(-pi z / sqrt(1 - z^2)).
alterparam i_low=1m
alterparam i_high=1.1m
reset
save v(vout)
tran 5n $&t_stop $&t_keep 5n

meas tran ring_light  avg v(vout) from=$&t_before to=$&t_up
meas tran ring_heavy  avg v(vout) from=$&t_ring   to=$&t_down
meas tran ring_rest   avg v(vout) from=$&t_tail   to=$&t_stop
meas tran ring_low    min v(vout) from=$&t_up     to=$&t_down
meas tran ring_t_low  min_at v(vout) from=$&t_up     to=$&t_down
meas tran ring_back   max v(vout) from=$&ring_t_low to=$&t_down
meas tran ring_high   max v(vout) from=$&t_down   to=$&t_stop
meas tran ring_t_high max_at v(vout) from=$&t_down   to=$&t_stop
meas tran ring_dip    min v(vout) from=$&ring_t_high to=$&t_stop
let first_rise  = ring_heavy - ring_low
let second_rise = ring_back - ring_heavy
let first_fall  = ring_high - ring_rest
let second_fall = ring_rest - ring_dip
let ratio_rise  = second_rise / first_rise
let ratio_fall  = second_fall / first_fall
let ring_ratio  = ratio_rise
if ratio_fall gt ring_ratio
  let ring_ratio = ratio_fall
end
let ring_step_mv = 1000 * first_rise
echo "ring_step_mv = $&ring_step_mv"
echo "ring_ratio_rise = $&ratio_rise"
echo "ring_ratio_fall = $&ratio_fall"
if ring_light gt 1.1 and ring_light lt 1.3
  echo "ring_ratio = $&ring_ratio"
else
  echo "VOUT is $&ring_light V at 1 mA, not in regulation"
end
.endc
.end

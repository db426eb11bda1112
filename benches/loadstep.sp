* loadstep bench: VOUT response to load steps with 100 ns edges
* -----------------------------------------------------------------------------
* loadstep.sp  undershoot, overshoot, recovery and ripple of VOUT
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

* Each edge starts t_hold after the one before, and its ramp is the first
* t_edge of that hold
.param i_low=0.1m i_high=10m i_off=0
.param t_first=50u t_hold=12u t_edge=100n
.param t_early=17u t_early_stop=30u
.param t_ring=50u  t_ring_hold=20u

.csparam t_first      = {t_first}
.csparam t_hold       = {t_hold}
.csparam t_early      = {t_early}
.csparam t_early_stop = {t_early_stop}
.csparam t_ring       = {t_ring}
.csparam t_ring_hold  = {t_ring_hold}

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

* Load sequence: i_low, i_high, i_low, i_off, i_low
Vsink   sink 0 pwl(0 {i_low}
+                  {t_first}               {i_low}  {t_first + t_edge}               {i_high}
+                  {t_first + t_hold}      {i_high} {t_first + t_hold + t_edge}      {i_low}
+                  {t_first + 2 * t_hold}  {i_low}  {t_first + 2 * t_hold + t_edge}  {i_off}
+                  {t_first + 3 * t_hold}  {i_off}  {t_first + 3 * t_hold + t_edge}  {i_low})

* The load fades out below 0.2 V, as a real sink would, so that the rail is
* not pulled below ground before the pass device turns on.
Bload   vout 0 i=v(sink) * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
* Times of the three runs. They are set before the first run, because a
* vector made after it is lost when the next run starts a new plot.
let hold_time = $&t_hold
let t_rise    = $&t_first
let t_fall    = t_rise + hold_time
let t_zero    = t_fall + hold_time
let t_back    = t_zero + hold_time
let t_stop    = t_back + hold_time
let t_keep    = t_rise - 10u
let t_quiet   = t_rise - 5u
let t_before  = t_rise - 1u
let t_heavy   = t_fall - 1u

let early_start  = $&t_early
let early_end    = $&t_early_stop
let early_keep   = early_start - 5u
let early_before = early_start - 1u
let early_tail   = early_end - 5u

let ring_up     = $&t_ring
let ring_down   = ring_up + $&t_ring_hold
let ring_stop   = ring_down + $&t_ring_hold
let ring_keep   = ring_up - 10u
let ring_before = ring_up - 1u
let ring_settle = ring_down - 5u
let ring_tail   = ring_stop - 5u

* Recovery is the time from the start of an edge to the last sample of its
* hold that lies outside +-2% of the hold's final value (its last 5 us). A
* hold whose last sample is outside the band counts as the whole hold. The
* sample is found from vectors in place of "meas when", which fails and keeps
* a stale value when VOUT never leaves the band.

* -----------------------------------------------------------------------------
* Main run: 0.1 to 10 mA, back to 0.1 mA, to 0 and back to 0.1 mA
* -----------------------------------------------------------------------------

save v(vout) v(xdut.x) v(xdut.xopen.y) v(xdut.xopen.xcore.f)
tran 5n $&t_stop $&t_keep 5n
wrdata loadstep_waves.txt v(vout) v(xdut.x) v(xdut.xopen.y) v(xdut.xopen.xcore.f)

meas tran vout_light    avg v(vout) from=$&t_before to=$&t_rise
meas tran vout_pp_start pp  v(vout) from=$&t_quiet  to=$&t_rise
meas tran vout_low      min v(vout) from=$&t_rise   to=$&t_fall
meas tran vout_heavy    avg v(vout) from=$&t_heavy  to=$&t_fall
meas tran vout_high     max v(vout) from=$&t_fall   to=$&t_zero
let undershoot   = 1000 * (vout_light - vout_low)
let overshoot    = 1000 * (vout_high - vout_heavy)
let ripple_start = 1000 * vout_pp_start
echo "vout_light_v = $&vout_light"
echo "vout_heavy_v = $&vout_heavy"

* A regulator out of regulation before the first edge gives no figures, so
* the rows fail
let regulated = vout_light gt 1.1 and vout_light lt 1.3
if regulated
  echo "ripple_start_mv = $&ripple_start"
else
  echo "VOUT is $&vout_light V at light load, not in regulation"
end

let recovery_worst = 0
let ripple_worst   = ripple_start
foreach edge rise fall zero back
  let edge_start = t_$edge
  let edge_end   = edge_start + hold_time
  let edge_tail  = edge_end - 5u
  meas tran vout_final_$edge avg v(vout) from=$&edge_tail to=$&edge_end
  meas tran vout_pp_$edge    pp  v(vout) from=$&edge_tail to=$&edge_end
  let level    = vout_final_$edge
  let outside  = abs(v(vout) - level) gt (0.02 * level)
  let in_hold  = (time ge edge_start) * (time le edge_end + 1p)
  let last_out = vecmax(time * outside * in_hold)
  let recovery = 0
  if last_out gt edge_start
    let recovery = 1e6 * (last_out - edge_start)
  end
  if last_out ge vecmax(time * in_hold)
    let recovery = 1e6 * hold_time
  end
  let ripple = 1000 * vout_pp_$edge
  if recovery gt recovery_worst
    let recovery_worst = recovery
  end
  if ripple gt ripple_worst
    let ripple_worst = ripple
  end
  if regulated
    echo "recovery_{$edge}_us = $&recovery"
    echo "ripple_{$edge}_mv = $&ripple"
  end
end

if regulated
  echo "undershoot_main_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  echo "hold_ripple_mv = $&ripple_worst"
end

* The next runs start new plots, so the main figures are kept as variables
set light_main      = $&vout_light
set undershoot_main = $&undershoot
set recovery_main   = $&recovery_worst

* -----------------------------------------------------------------------------
* Early run: 0.1 to 10 mA, 15 us after EN
* -----------------------------------------------------------------------------

* The fall edge is moved well past the end of the run
alterparam t_first=$&early_start
alterparam t_hold=$&early_end
reset
save v(vout)
tran 5n $&early_end $&early_keep 5n

meas tran early_light avg v(vout) from=$&early_before to=$&early_start
meas tran early_low   min v(vout) from=$&early_start  to=$&early_end
meas tran early_final avg v(vout) from=$&early_tail   to=$&early_end
let undershoot_early = 1000 * (early_light - early_low)
let outside  = abs(v(vout) - early_final) gt (0.02 * early_final)
let in_hold  = (time ge early_start) * (time le early_end + 1p)
let last_out = vecmax(time * outside * in_hold)
let recovery_early = 0
if last_out gt early_start
  let recovery_early = 1e6 * (last_out - early_start)
end
if last_out ge vecmax(time * in_hold)
  let recovery_early = 1e6 * (early_end - early_start)
end
let early_regulated = early_light gt 1.1 and early_light lt 1.3
if early_regulated
  echo "undershoot_early_mv = $&undershoot_early"
  echo "recovery_early_us = $&recovery_early"
else
  echo "VOUT is $&early_light V 15 us after EN, not in regulation"
end

* -----------------------------------------------------------------------------
* Worst of the two runs
* -----------------------------------------------------------------------------

* The early step has its own row; the undershoot row is the settled step's.
let recovery_us = $recovery_main
if recovery_early gt recovery_us
  let recovery_us = recovery_early
end
if $light_main gt 1.1 and $light_main lt 1.3
  echo "undershoot_mv = $undershoot_main"
end
if $light_main gt 1.1 and $light_main lt 1.3 and early_regulated
  echo "recovery_us = $&recovery_us"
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
alterparam i_off=1m
alterparam t_first=$&ring_up
alterparam t_hold=$&t_ring_hold
reset
save v(vout)
tran 5n $&ring_stop $&ring_keep 5n

meas tran ring_light  avg v(vout) from=$&ring_before to=$&ring_up
meas tran ring_heavy  avg v(vout) from=$&ring_settle to=$&ring_down
meas tran ring_rest   avg v(vout) from=$&ring_tail   to=$&ring_stop
meas tran ring_low    min v(vout) from=$&ring_up     to=$&ring_down
meas tran ring_t_low  min_at v(vout) from=$&ring_up     to=$&ring_down
meas tran ring_back   max v(vout) from=$&ring_t_low  to=$&ring_down
meas tran ring_high   max v(vout) from=$&ring_down   to=$&ring_stop
meas tran ring_t_high max_at v(vout) from=$&ring_down   to=$&ring_stop
meas tran ring_dip    min v(vout) from=$&ring_t_high to=$&ring_stop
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

* model_step bench: transistor load step for the model's agreement
* -----------------------------------------------------------------------------
* model_step.sp  0.1 to 10 mA and back, 100 ns edges
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param i_low=0.1m i_high=10m
.param t_first=50u t_hold=12u t_edge=100n

.csparam t_first = {t_first}
.csparam t_hold  = {t_hold}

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

Vsink   sink 0 pwl(0 {i_low}
+                  {t_first}           {i_low}  {t_first + t_edge}           {i_high}
+                  {t_first + t_hold}  {i_high} {t_first + t_hold + t_edge}  {i_low})

* The load fades out below 0.2 V, as a real sink would, so that the rail is
* not pulled below ground before the pass device turns on.
Bload   vout 0 i=v(sink) * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

.option trtol=1

.control
set num_threads=1
let t_rise   = $&t_first
let t_fall   = t_rise + $&t_hold
let t_stop   = t_fall + $&t_hold
let t_keep   = t_rise - 2u
let t_before = t_rise - 1u
let t_heavy  = t_fall - 1u

save v(vout) v(xdut.xopen.y)
tran 5n $&t_stop $&t_keep 5n
wrdata transistor_waves.txt v(vout) v(xdut.xopen.y)

meas tran vout_light avg v(vout) from=$&t_before to=$&t_rise
meas tran vout_low   min v(vout) from=$&t_rise   to=$&t_fall
meas tran vout_heavy avg v(vout) from=$&t_heavy  to=$&t_fall
meas tran vout_high  max v(vout) from=$&t_fall   to=$&t_stop
let undershoot = 1000 * (vout_light - vout_low)
let overshoot  = 1000 * (vout_high - vout_heavy)
echo "vout_light_v = $&vout_light"
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end

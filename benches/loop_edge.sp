* edge peaks: bias currents that a load edge reaches, for the active-state loop bench
* -----------------------------------------------------------------------------
* loop_edge.sp  peak bias currents on a 0.1 to 10 mA step and release
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=1m
.param t_step=64u t_release=70u t_edge=100n

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vvin    vin 0 dc {vdd} pwl(0 0 1u {vdd})
Vvddl   vddl_src 0 {vddl}
Rvddl   vddl_src vddl 2
* A stiff 2 Ohm feed with no capacitance stalls the time step; a capacitor stands
* for the decoupling that every logic supply pin has (10 pF).
xvddl_decap vddl 0 cap_cmim w=82u l=82u
Vvref   vref_src 0 1.1
Rvref   vref_src vref 10k
Vtref   tref_src 0 1.2
Rtref   tref_src tref 10k
Ven     en_src 0 dc {vddl} pwl(0 0 2u 0 2.001u {vddl})
Ren     en_src en 100
Vstrb   strb 0 0
Vcode4  c4 0 {vddl}
Vcode3  c3 0 0
Vcode2  c2 0 0
Vcode1  c1 0 0
Vcode0  c0 0 0

* -----------------------------------------------------------------------------
* Regulator and load edges
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vout vref tref en c4 c3 c2 c1 c0 strb cmp ldo_analog
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
Bload   vout 0 i=(100u + 9.9m * (min(max((time - t_step) / t_edge, 0), 1)
+              - min(max((time - t_release) / t_edge, 0), 1)))
+              * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)
Vload   load_level 0 {iload}

.option trtol=1

.control
save v(vout) v(load_level)
save @n.xdut.xopen.xpass.xmsense.nsg13_hv_pmos[ids]
save @n.xdut.xopen.xfast.xmd.nsg13_hv_nmos[ids]
save @n.xdut.xopen.xassist.xmta.nsg13_hv_nmos[ids]
save @n.xdut.xopen.xassist.xmth.nsg13_hv_nmos[ids]
tran 5n 76u

let sense  = abs(@n.xdut.xopen.xpass.xmsense.nsg13_hv_pmos[ids])
let detect = @n.xdut.xopen.xfast.xmd.nsg13_hv_nmos[ids]
let boost  = @n.xdut.xopen.xassist.xmta.nsg13_hv_nmos[ids] + @n.xdut.xopen.xassist.xmth.nsg13_hv_nmos[ids]

* rest at the light load before the step, and at the heavy load before the release
meas tran sense_light  avg sense  from=60u to=64u
meas tran sense_heavy  avg sense  from=68u to=70u
meas tran detect_light avg detect from=60u to=64u
meas tran detect_heavy avg detect from=68u to=70u
meas tran sense_peak   max sense  from=64u to=76u
meas tran detect_peak  max detect from=64u to=76u
meas tran boost_peak   max boost  from=64u to=76u
meas tran vout_light   avg v(vout) from=60u to=64u

* Each forced current is the peak less what the bias carries at the load of the AC run
let heavy = v(load_level)[0] gt 1m
let sense_rest  = sense_light
let detect_rest = detect_light
if heavy
  let sense_rest  = sense_heavy
  let detect_rest = detect_heavy
end
let force_sense = sense_peak - sense_rest
let force_det   = detect_peak - detect_rest
let force_tail  = boost_peak
if force_sense lt 0
  let force_sense = 0
end
if force_det lt 0
  let force_det = 0
end
if force_tail lt 0
  let force_tail = 0
end
if vout_light gt 1.1 and vout_light lt 1.3
  echo "force_sense = $&force_sense"
  echo "force_det = $&force_det"
  echo "force_tail = $&force_tail"
else
  echo "VOUT is $&vout_light V before the step, not in regulation"
end
.endc
.end

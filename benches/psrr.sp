* psrr bench: supply rejection of the regulator at 100 kHz
* -----------------------------------------------------------------------------
* psrr.sp  VIN to VOUT rejection and pass gate tracking
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=10m
.param vin_ac=1 probe_v=0 probe_i=0
.param fb_l=1n fb_c=1f

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vvin    vin 0 dc {vdd} ac {vin_ac} pwl(0 0 1u {vdd})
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
* Regulator, rail capacitance and load
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vs vref tref en c4 c3 c2 c1 c0 strb cmp x x nf nf sense sense
+       fbt fbc ldo_analog_open
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
* The load fades out below 0.2 V, as a real sink would, so that the rail is
* not pulled below ground before the pass device turns on.
Bload   vout 0 i={iload} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* Tian's probe between VOUT and the sense node, for the loop gain
Vprobe  vout vs dc 0 ac {probe_v}
Iprobe  0 vs dc 0 ac {probe_i}

* The feedback line holds FB at AC ground once fb_l and fb_c are raised; at
* DC it is a short either way, so the operating point does not move.
Lfb     fbt fbc {fb_l}
Cfb     fbc 0 {fb_c}

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
op
let vout_dc = v(vout)
let y_dc    = v(xdut.y)
echo "vout_dc_v = $&vout_dc"
echo "y_dc_v = $&y_dc"
if vout_dc gt 1.1 and vout_dc lt 1.3
  set regulating
end
set vout_dc = $&vout_dc

* -----------------------------------------------------------------------------
* Rejection, loop closed
* -----------------------------------------------------------------------------

ac dec 40 1k 100meg
let rejection = -db(v(vout) / v(vin))
let tracking  = abs(v(xdut.y) / v(vin))
meas ac rejection_1k   find rejection at=1k
meas ac rejection_100k find rejection at=100k
meas ac rejection_1meg find rejection at=1meg
meas ac tracking_100k  find tracking  at=100k

* An operating point out of regulation gives no rejection figures, so the row fails
if $?regulating
  echo "psrr_1k_db = $&rejection_1k"
  echo "psrr_100k_db = $&rejection_100k"
  echo "psrr_1meg_db = $&rejection_1meg"
  echo "vy_vin_100k = $&tracking_100k"
else
  echo "VOUT is $vout_dc V at the operating point, not in regulation"
end

* -----------------------------------------------------------------------------
* Loop gain by Tian's probe, VIN quiet
* -----------------------------------------------------------------------------

alterparam vin_ac=0
alterparam probe_v=1
reset
ac dec 40 10k 1meg
wrdata loop_voltage.txt v(vout) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 10k 1meg
wrdata loop_current.txt v(vout) i(vprobe)

* -----------------------------------------------------------------------------
* Pass gate against VIN with FB held at AC ground
* -----------------------------------------------------------------------------

alterparam probe_i=0
alterparam vin_ac=1
alterparam fb_l=1k
alterparam fb_c=1
reset
ac dec 40 10k 1meg
let open_y     = v(xdut.y) / v(vin)
let open_mag   = abs(open_y)
let open_phase = 180 / pi * cph(open_y)
meas ac open_mag_100k   find open_mag   at=100k
meas ac open_phase_100k find open_phase at=100k

if $?regulating
  echo "vy_vin_open_100k = $&open_mag_100k"
  echo "vy_vin_open_phase_deg = $&open_phase_100k"
end
.endc
.end

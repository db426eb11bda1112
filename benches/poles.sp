* poles bench: slow-path zero and non-dominant poles of the regulator loop
* -----------------------------------------------------------------------------
* poles.sp  block transfers of the regulator loop with X held
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=1m
.param vs_ac=0 fb_ac=0 out_ac=0
.param fb_l=1n fb_c=1f
.param x_hold=1f out_hold=1f y_hold=1f sd_hold=1f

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
* Regulator, rail capacitance and load
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vs vref tref en c4 c3 c2 c1 c0 strb cmp x x nf nf sense sense
+       fbt fbc ldo_analog_open
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
Bload   vout 0 i={iload} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* -----------------------------------------------------------------------------
* Drives and holds
* -----------------------------------------------------------------------------

* Each hold is a capacitor that the control block raises from 1 fF to 1 F, so
* the operating point is the closed loop's and the node sits at AC ground. The
* 0 V sources in series read the AC current that the blocks drive into it.

* sense node, driven against VOUT
Vvs     vs vout dc 0 ac {vs_ac}
Vouth   vout vout_sink dc 0
Couth   vout_sink 0 {out_hold}
Iout    0 vout dc 0 ac {out_ac}

* stage-1 output X, both joints
Vxh     x x_sink dc 0
Cxh     x_sink 0 {x_hold}

* FB line, a short at DC, held or driven at AC once fb_l and fb_c are raised
Lfb     fbt fbc {fb_l}
Cfb     fbc fb_drive {fb_c}
Vfb     fb_drive 0 dc 0 ac {fb_ac}

* detector source in ldo_fast, and the pass gate
Vsdh    xdut.xfast.sd sd_sink dc 0
Csdh    sd_sink 0 {sd_hold}
Cyh     xdut.y 0 {y_hold}

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
op
let vout_dc = v(vout)
let vin_current = -i(vvin)
echo "vout_dc_v = $&vout_dc"
echo "vin_current_a = $&vin_current"
if vout_dc gt 1.1 and vout_dc lt 1.3
  set regulating
end

* Every run below holds X and the pass gate Y at AC ground, so that neither
* C_C, nor the droop cell's pull on Y, nor the sense current moves a block. The
* files hold two or three complex vectors each, which benches/acrun.py --poles
* reduces. Out of regulation no file is written, so the run fails there.

* -----------------------------------------------------------------------------
* FB line through divider, tap mux and pair gate, VS driven
* -----------------------------------------------------------------------------

alterparam x_hold=1
alterparam y_hold=1
alterparam out_hold=1
alterparam vs_ac=1
reset
ac dec 40 10 1g
if $?regulating
  wrdata poles_fb_line.txt v(fbc) v(vs)
end

* -----------------------------------------------------------------------------
* Stage 1 from FB into X and the mirror node, FB driven
* -----------------------------------------------------------------------------

* The mirror's pole is read as the common-gate gain of M1 from the tail node T
* into the diode node D, both nets of ldo_analog_open, so that no device of
* ldo_core is probed.
alterparam vs_ac=0
alterparam fb_l=1meg
alterparam fb_c=1
alterparam fb_ac=1
reset
ac dec 40 10 1g
if $?regulating
  wrdata poles_stage1.txt i(vxh) v(fbc)
  wrdata poles_mirror.txt v(xdut.d) v(xdut.t)
end

* -----------------------------------------------------------------------------
* Fast path through C_T, detector and C_K, VS driven and FB held
* -----------------------------------------------------------------------------

* Its current into X is the difference of two runs, with the detector source
* free and held at AC ground. The droop cell's push into X is alike in both
* runs and drops out. The held run also gives the current through C_T, against
* which the detector's gain k and its pole are read. Note that what the bias
* lines carry into the detector's own sinks stays in both figures, and at
* 10 mA it shows as a ripple of a few tens of percent between 10 kHz and 2 MHz.
alterparam fb_ac=0
alterparam vs_ac=1
reset
ac dec 40 10 1g
if $?regulating
  wrdata poles_fast_free.txt i(vxh) v(vs)
end

alterparam sd_hold=1
reset
ac dec 40 10 1g
if $?regulating
  wrdata poles_fast_held.txt i(vxh) i(vsdh) v(vs)
end

* -----------------------------------------------------------------------------
* Output pole of the pass device and rail, current into VOUT
* -----------------------------------------------------------------------------

alterparam sd_hold=1f
alterparam vs_ac=0
alterparam out_hold=1f
alterparam out_ac=1
reset
ac dec 40 10 1g
if $?regulating
  wrdata poles_output.txt v(vout) v(xdut.y)
end
.endc
.end

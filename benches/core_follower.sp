* core follower bench: flipped voltage follower of ldo_core alone, with C_C and a load on X
* -----------------------------------------------------------------------------
* core_follower.sp  follower loop gain of the drawn core by Tian's probe
* -----------------------------------------------------------------------------

.param iload=1m
.param probe_v=1 probe_i=0

* -----------------------------------------------------------------------------
* Supply, bias and reference
* -----------------------------------------------------------------------------

Vvin    vin 0 {vdd}

* NB and PB from diodes of ldo_bias's sizes at its 2 uA
Inb     vin nb 2u
xmnb    nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
Ipb     pb 0 2u
xmpb    pb pb vin vin sg13_hv_pmos w=4u l=2u ng=1

Vvr     vr_src 0 1.1
Rvr     vr_src vr 10k

* -----------------------------------------------------------------------------
* Pass device and sense copy of ldo_pass, VOUT held at 1.2 V
* -----------------------------------------------------------------------------

xpass   vout y vin vin sg13_hv_pmos w=2400u l=0.45u ng=240
xsense  sense y vin vin sg13_hv_pmos w=5u l=0.45u ng=1
Vvout   vout 0 1.2

* The servo stands in for the regulator loop at DC only: it moves FB until the
* pass device carries iload, and its 1 s filter keeps it out of the AC run.
Bservo  fb_servo 0 v = 1.1 + 0.3 * tanh(1k / 0.3 * (i(Vvout) - {iload}))
Rservo  fb_servo fb 1meg
Cservo  fb 0 1u
Bmiss   servo_miss 0 v = i(Vvout) / {iload} - 1

* -----------------------------------------------------------------------------
* Core, the follower's loop opened at its shunt gate
* -----------------------------------------------------------------------------

xdut    vin 0 vr fb y sense nb pb x x nfd nfg d t ldo_core

* X carries C_K of ldo_fast (20 pF) into Z2, which only RZ (600 kOhm) holds at
* AC; 1 pF is an estimate for the drains and the bottom plate on Z2.
Cx      x z2 20p
Rz      z2 0 600k
Cz      z2 0 1p

Vprobe  nfd nfg dc 0 ac {probe_v}
Iprobe  0 nfg dc 0 ac {probe_i}

.control
* a run whose servo left the pass current off iload must not give a figure
op
if abs(v(servo_miss)) > 0.02
  echo Error: the servo left the pass current off iload
end
ac dec 40 1k 10g
wrdata loop_voltage.txt v(nfd) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1k 10g
wrdata loop_current.txt v(nfd) i(vprobe)
.endc
.end

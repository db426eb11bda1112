* loop bench: regulator loop gain by Tian's probe at the output sense node
* -----------------------------------------------------------------------------
* loop.sp  loop gain broken at the output sense node
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=1m
.param probe_v=1 probe_i=0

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
* Regulator with the probe between VOUT and the sense node
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vs vref tref en c4 c3 c2 c1 c0 strb cmp ldo_analog
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
Bload   vout 0 i={iload} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)
Vprobe  vout vs dc 0 ac {probe_v}
Iprobe  0 vs dc 0 ac {probe_i}

* Replica of the tail's tracking sink MT1, driven through buffers so that it
* loads nothing, for its saturation voltage once the core is extracted and
* its devices are renumbered
Etailg  tail_g 0 xdut.sense 0 1
Etaild  tail_d 0 xdut.xopen.t 0 1
xtail   tail_d tail_g 0 0 sg13_hv_nmos w=16u l=6u ng=2

* Peak biases of a load edge for the loop_active bench, which gets them from
* loop_edge.sp through acrun.py --edge; zero in the plain loop bench. The sense
* line carries the tracking bias of stage 1, stage 2, the follower and the
* detector, and the detector's own current and the tail boosts come on top.
* They start after EN, so that the start-up of the settling run is the usual one.
.param force_sense=0 force_det=0 force_tail=0
Iforce_sense vin xdut.sense dc {force_sense} pwl(0 0 4u 0 5u {force_sense})
Iforce_det   xdut.xopen.xfast.sd 0 dc {force_det} pwl(0 0 4u 0 5u {force_det})
Iforce_tail  xdut.xopen.t 0 dc {force_tail} pwl(0 0 4u 0 5u {force_tail})


* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
op
let tail_headroom = v(xdut.xopen.t) - @n.xtail.nsg13_hv_nmos[vdss]
echo "tail_headroom_v = $&tail_headroom"
ac dec 40 100 1g
wrdata loop_voltage.txt v(vout) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 100 1g
wrdata loop_current.txt v(vout) i(vprobe)
.endc
.end

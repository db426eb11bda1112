* -----------------------------------------------------------------------------
* comparator.sp  offset and kickback of the trim comparator
* -----------------------------------------------------------------------------

* The kit's hv MOS models stop now and then with "timestep too small" during
* a slow regeneration, unless the absolute voltage tolerance is eased from
* 1 uV to 10 uV. This is far below the 10 uV resolution of the trip search.
* Four of 30 samples still stopped at a strobe until trtol was cut from 7 to 1.
.option vntol=1e-5 trtol=1

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

.param rsrc_out = 5
.param rsrc_ref = 10k
.param vlo      = -12m
.param vhi      = 12m
.param nlead    = 8
.param nramp    = 24

Vvin   vin    0      {vdd}
Vvddl  vddl_s 0      {vddl}
Rvddl  vddl_s vddl   2
* A stiff 2 Ohm feed with no capacitance stalls the time step; a capacitor stands
* for the decoupling that every logic supply pin has (10 pF).
xvddl_decap vddl 0 cap_cmim w=82u l=82u

* TRIM_REF through its 10 kOhm feed
Vref   ref_s  0      1.2
Rref   ref_s  inm    {rsrc_ref}

* regulator output: source impedance and the 100 pF rail
Vout   out_s  0      pwl(0 {1.2+vlo} {nlead*1u} {1.2+vlo} {(nlead+nramp)*1u} {1.2+vhi})
Rout   out_s  inp    {rsrc_out}
Xrail  inp    0      cap_cmim w=258.2u l=258.2u

* strobe: 1 MHz, high from 0.5 us in every period
Vstrb  strb_s 0      pulse(0 {vddl} 0.5u 1n 1n 498n 1u)
Rstrb  strb_s strb   100

* -----------------------------------------------------------------------------
* Comparator and its logic load
* -----------------------------------------------------------------------------

Xdut   vin vddl 0 inp inm strb out ldo_comparator
Xloadn load out 0    0    sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xloadp load out vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* The latches are bistable, so the operating point is guided to the state
* with the strobe low and OUT low, or it may fail and leave them metastable.
.nodeset v(xdut.strbb)={vddl} v(xdut.strbl)=0 v(xdut.lsb)={vdd} v(xdut.ls)=0
.nodeset v(xdut.clkb)={vdd} v(xdut.clk)=0 v(xdut.doneb)={vdd} v(xdut.done)=0
.nodeset v(xdut.clkib)={vdd} v(xdut.clki)=0 v(xdut.xp)={vdd} v(xdut.xm)={vdd}
.nodeset v(xdut.sp)=0 v(xdut.sm)=0 v(xdut.q)=0 v(xdut.qb)={vdd} v(out)=0

* -----------------------------------------------------------------------------
* Trip search
* -----------------------------------------------------------------------------

.control
set num_threads=1
save v(out) v(strb) v(vddl)

* Four passes ramp INP across a window [lo, hi], one step of the ramp for each
* strobe, after lead strobes at lo that bring the input filters to their
* periodic state: coarse (1 mV steps), medium (0.1 mV), fine (10 uV), and fine
* again with both inputs driven stiffly. The trip is the INP level midway
* between the last low and the first high decision, each decision sampled
* 5 ns before its strobe falls. Each next window allows for the lag of the
* ramp behind the comparator's input filter, up to 1.1 us, and a window that
* misses the trip is moved and run again. Values that outlive a pass are kept
* in shell variables, since every tran opens a new plot.

set lead   = 8
set lo     = -12e-3
set hi     = 12e-3
set ramp   = 24
set pass   = 1
set tries  = 0
set failed = 0

while $pass < 5
  alterparam vlo   = $lo
  alterparam vhi   = $hi
  alterparam nramp = $ramp
  alterparam nlead = $lead
  if $pass = 4
    alterparam rsrc_out = 1
    alterparam rsrc_ref = 1
  end
  reset
  let tstop = ($lead + $ramp + 1) * 1e-6
  tran 1n $&tstop 0 5n

  let vlogic = -1
  meas tran vlogic find v(vddl) at=0.25u
  if vlogic < 0
    echo "comparator: logic supply not measured"
    set failed = 1
  end
  let half = 0.5 * vlogic

  * decisions of the ramp
  let first = -1
  let highs = 0
  let k     = 0
  while k < $ramp
    let tsample = ($lead + k + 0.995) * 1e-6
    let level   = -1
    meas tran level find v(out) at=$&tsample
    if level < 0
      echo "comparator: decision $&k of pass $pass not measured"
      set failed = 1
    end
    if level > half
      let highs = highs + 1
      if first < 0
        let first = k
      end
    end
    let k = k + 1
  end

  * window missed
  let width = $hi - $lo
  let shift = 0
  if first < 0
    let shift = 0.8 * width
  end
  if first = 0
    let shift = -0.8 * width
  end
  if shift ne 0
    let next = $tries + 1
    set tries = $&next
    let lo = $lo + shift
    let hi = $hi + shift
    set lo = $&lo
    set hi = $&hi
    if $tries > 3
      echo "comparator: no trip point in pass $pass"
      set failed = 1
      break
    end
    continue
  end
  set tries = 0

  if highs < $ramp - first
    echo "comparator: decisions of pass $pass are not monotonic"
  end
  let trip = $lo + width / $ramp * first
  echo "comparator: pass $pass trip $&trip V, window $lo to $hi V"

  * delay of the first high decision of the fine pass, the slowest one
  if $pass = 3
    let tedge   = ($lead + first + 0.4) * 1e-6
    let tstrobe = -1
    let tdecide = -1
    meas tran tstrobe when v(strb)=$&half rise=1 td=$&tedge
    meas tran tdecide when v(out)=$&half rise=1 td=$&tedge
    if tdecide < 0
      echo "comparator: decision delay not measured"
      set failed = 1
    end
    let delay = (tdecide - tstrobe) * 1e9
    set decision_ns = $&delay
    set offset = $&trip
  end
  if $pass = 4
    set stiff = $&trip
  end

  * next window
  if $pass = 4
    break
  end
  if $pass = 1
    let lo   = trip - 2.2e-3
    let hi   = trip - 0.3e-3
    let ramp = 19
  end
  if $pass = 2
    let lo   = trip - 0.25e-3
    let hi   = trip
    let ramp = 25
  end
  if $pass = 3
    let lo   = trip - 0.1e-3
    let hi   = trip + 0.1e-3
    let ramp = 20
  end
  set lo   = $&lo
  set hi   = $&hi
  set ramp = $&ramp
  let next = $pass + 1
  set pass = $&next
end

if $failed = 0
  let offset_mv     = $offset * 1e3
  let kick_shift_mv = abs($offset - $stiff) * 1e3
  echo "offset_mv = $&offset_mv"
  echo "kick_shift_mv = $&kick_shift_mv"
  echo "decision_ns = $decision_ns"
end
.endc

.end

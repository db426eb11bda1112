* settle bench: VOUT still to come after a code change and after the start-up
* -----------------------------------------------------------------------------
* settle.sp  settling of VOUT within the trim search's settle time
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=1m
.param n_settle=8u t_en=2u
.param t_start = {t_en + 35u}
.param t_change = {t_en + 70u}
.param t_hold = {4 * n_settle}

* The first strobe of the search comes about 35 us after EN (two synchronising
* cycles, N_START, the first bit's set and settle cycles). The code then moves
* by bit 4's weight down and up, and by bit 0's weight up and down.
.csparam n_settle = {n_settle}
.csparam t_start  = {t_start}
.csparam t_change = {t_change}
.csparam t_hold   = {t_hold}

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
Ven     en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl})
Ren     en_src en 100
Vstrb   strb 0 0

* -----------------------------------------------------------------------------
* Code 16, then 0, 16, 17 and 16, with 10 ns edges through 100 Ohm
* -----------------------------------------------------------------------------

Vc4     c4_src 0 pwl(0 {vddl} {t_change} {vddl} {t_change + 10n} 0
+                    {t_change + t_hold} 0 {t_change + t_hold + 10n} {vddl})
Vc0     c0_src 0 pwl(0 0 {t_change + 2 * t_hold} 0 {t_change + 2 * t_hold + 10n} {vddl}
+                    {t_change + 3 * t_hold} {vddl} {t_change + 3 * t_hold + 10n} 0)
Vc3     c3 0 0
Vc2     c2 0 0
Vc1     c1 0 0
Rc4     c4_src c4 100
Rc0     c0_src c0 100

* -----------------------------------------------------------------------------
* Regulator, rail capacitance and load
* -----------------------------------------------------------------------------

xdut    vin 0 vddl vout vout vref tref en c4 c3 c2 c1 c0 strb cmp ldo_analog
xrail   vout 0 cap_cmim w=258u l=258u
xcmpload cmp 0 cap_cmim w=7u l=7u
Bload   vout 0 i={iload} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* ngspice stopped with "timestep too small" a few us after EN, during the
* start-up of the regulator, at some step limits with the default trtol of 7
.option trtol=1

.control
* Each reading is VOUT averaged over the 0.5 us before its instant
let settle = $&n_settle
let hold   = $&t_hold
let start  = $&t_start
let first  = $&t_change
let t_stop = first + 4 * hold
let t_keep = start - 5u

save v(vout)
tran 20n $&t_stop $&t_keep 20n

* -----------------------------------------------------------------------------
* Change still to come, start-up and each code change
* -----------------------------------------------------------------------------

let early = start - 0.5u
meas tran start_now  avg v(vout) from=$&early to=$&start
let late = first - 0.5u
meas tran start_late avg v(vout) from=$&late to=$&first
let settle_start = 1000 * abs(start_late - start_now)
echo "settle_start_mv = $&settle_start"
let worst = settle_start
set regulating = 1
if start_late lt 1.1 or start_late gt 1.3
  unset regulating
end

let index = 0
foreach change settle_bit4_down_mv settle_bit4_up_mv settle_bit0_up_mv settle_bit0_down_mv
  let t_now  = first + index * hold + settle
  let t_end  = first + (index + 1) * hold
  let t_now0 = t_now - 0.5u
  let t_end0 = t_end - 0.5u
  meas tran vout_now avg v(vout) from=$&t_now0 to=$&t_now
  meas tran vout_end avg v(vout) from=$&t_end0 to=$&t_end
  let error = 1000 * abs(vout_end - vout_now)
  echo "$change = $&error"
  if error gt worst
    let worst = error
  end
  let index = index + 1
end

* A regulator out of regulation gives no row figure, so the row fails
if $?regulating
  echo "settle_error_mv = $&worst"
else
  echo "VOUT is $&start_late V before the first code change, not in regulation"
end
.endc
.end

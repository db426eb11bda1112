* iq bench: quiescent current of the regulator at zero load
* -----------------------------------------------------------------------------
* iq.sp  VIN current at zero load after start-up
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=0
.param t_en=4u t_stop=80u

.csparam t_stop = {t_stop}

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
Vcode4  c4 0 {vddl}
Vcode3  c3 0 0
Vcode2  c2 0 0
Vcode1  c1 0 0
Vcode0  c0 0 0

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
save v(vout) i(vvin) i(vvddl)
tran 10n $&t_stop 0 20n

* currents in uA, positive out of the supplies
let ivin  = -1e6 * i(vvin)
let ivddl = -1e6 * i(vvddl)

* last two 10 us windows
let t_late  = $&t_stop - 10u
let t_early = $&t_stop - 20u
meas tran ivin_late  avg ivin    from=$&t_late  to=$&t_stop
meas tran ivin_early avg ivin    from=$&t_early to=$&t_late
meas tran iddl_ua    avg ivddl   from=$&t_late  to=$&t_stop
meas tran vout_v     avg v(vout) from=$&t_late  to=$&t_stop
let drift_ua = ivin_late - ivin_early
echo "iq_drift_ua = $&drift_ua"

* A regulator that is off draws little, so its current is not printed as Iq
if vout_v gt 1.1 and vout_v lt 1.3
  echo "iq_ua = $&ivin_late"
else
  echo "VOUT is $&vout_v V at zero load, not in regulation"
end
.endc
.end

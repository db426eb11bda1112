* start bench: start-up current of ldo_start into a fixed X
* -----------------------------------------------------------------------------
* start.sp  start-up current and idle draw of ldo_start
* -----------------------------------------------------------------------------

.param t_en=5u t_stop=45u

.csparam t_1us   = {t_en + 1u}
.csparam t_15us  = {t_en + 15u}
.csparam t_24us  = {t_en + 24u}
.csparam t_idle  = {t_en + 30u}
.csparam t_en    = {t_en}
.csparam t_stop  = {t_stop}

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------

Vvin    vin 0 pwl(0 0 0.1u {vdd})
* ldo_start has a supply of its own, so that its draw can be read
Vstart  vin_start 0 pwl(0 0 0.1u {vdd})
Vvddl   vddl_src 0 {vddl}
Rvddl   vddl_src vddl 2
xvddl_decap vddl 0 cap_cmim w=82u l=82u
Ven     en_src 0 pulse(0 {vddl} {t_en} 1n 1n 1 2)
Ren     en_src en 100

* -----------------------------------------------------------------------------
* Cell under test
* -----------------------------------------------------------------------------

xlevel  vddl vin 0 en enh enhb ldo_levelup
xbias   vin 0 enh enhb nb pb ldo_bias
xstart  vin_start 0 enh enhb nb y xo ena ldo_start

* X of the regulator sits near 0.8 V while the start-up current flows. Y at
* VIN takes no current from the hold.
Vx      xo 0 0.8
Vy      y 0 pwl(0 0 0.1u {vdd})

.option trtol=1

.control
save i(vx) i(vstart)
tran 10n $&t_stop 0 10n

* A transient that stopped short prints nothing
if time[length(time) - 1] ge 0.999 * $&t_stop
  meas tran start_1us  find i(vx) at=$&t_1us
  meas tran start_15us find i(vx) at=$&t_15us
  meas tran start_24us find i(vx) at=$&t_24us
  meas tran start_last when i(vx)=0.1u fall=last from=$&t_en to=$&t_stop
  meas tran start_idle avg i(vstart) from=$&t_idle to=$&t_stop
  let start_1us_ua  = 1e6 * start_1us
  let start_15us_ua = 1e6 * start_15us
  let start_24us_ua = 1e6 * start_24us
  let start_end_us  = 1e6 * (start_last - $&t_en)
  let start_idle_ua = -1e6 * start_idle
  echo "start_1us_ua = $&start_1us_ua"
  echo "start_15us_ua = $&start_15us_ua"
  echo "start_24us_ua = $&start_24us_ua"
  echo "start_end_us = $&start_end_us"
  echo "start_idle_ua = $&start_idle_ua"
end
.endc
.end

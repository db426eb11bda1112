bias: ldo_bias start-up, mirror current and enable through ldo_levelup
* -----------------------------------------------------------------------------
* bias.sp  start-up and current of the bias generator
* -----------------------------------------------------------------------------

.param vin_rise_us = 0.1
.param en_wait_us  = 20
.param hold_us     = 20
.param t_up        = {vin_rise_us*1u}
.param t_en        = {t_up + en_wait_us*1u}
.param t_off       = {t_en + hold_us*1u}
.param t_drop      = {t_up + 10u}
.param t_stop      = {t_off + 10u}

.csparam t_up   = {t_up}
.csparam t_en   = {t_en}
.csparam t_off  = {t_off}
.csparam t_stop = {t_stop}
.csparam vdd    = {vdd}
.csparam vddl   = {vddl}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

VIN    vin        0          pwl(0 0 {t_up} {vdd})
VDDL   vddl_src   0          {vddl}
RDDL   vddl_src   vddl       2

* VDDL of the third copy goes away 10 us after VIN is up, and its EN with it
VDDLX  vddlx_src  0          pwl(0 {vddl} {t_drop} {vddl} {t_drop + 1u} 0)
RDDLX  vddlx_src  vddlx      2

* -----------------------------------------------------------------------------
* Power-up start, EN high from the start
* -----------------------------------------------------------------------------

VENP   enp_src    0          {vddl}
RENP   enp_src    enp        100
XSHP   vddl vin 0 enp enhp enhbp               ldo_levelup
VSNP   vin        vinp       0
XBIASP vinp 0 enhp enhbp nbp pbp               ldo_bias

* next stage
XNLP   dnp  nbp  0   0       sg13_hv_nmos w=2u l=2u ng=1
VDNP   dnp  0    0.6
XPLP   dpp  pbp  vin vin     sg13_hv_pmos w=4u l=2u ng=1
VDPP   dpp  0    0.6
XCNP   nbp  0                cap_cmim w=36u l=36u
XCPP   pbp  vin              cap_cmim w=36u l=36u

* -----------------------------------------------------------------------------
* Enable-only start, EN rises 20 us after VIN is up and falls 20 us later
* -----------------------------------------------------------------------------

VENE   ene_src    0          pwl(0 0 {t_en} 0 {t_en + 1n} {vddl} {t_off} {vddl} {t_off + 1n} 0)
RENE   ene_src    ene        100
XSHE   vddl vin 0 ene enhe enhbe               ldo_levelup
VSNE   vin        vine       0
XBIASE vine 0 enhe enhbe nbe pbe               ldo_bias

* next stage
XNLE   dne  nbe  0   0       sg13_hv_nmos w=2u l=2u ng=1
VDNE   dne  0    0.6
XPLE   dpe  pbe  vin vin     sg13_hv_pmos w=4u l=2u ng=1
VDPE   dpe  0    0.6
XCNE   nbe  0                cap_cmim w=36u l=36u
XCPE   pbe  vin              cap_cmim w=36u l=36u

* -----------------------------------------------------------------------------
* VDDL lost while enabled
* -----------------------------------------------------------------------------

RENX   vddlx_src  enx        100
XSHX   vddlx vin 0 enx enhx enhbx              ldo_levelup
XBIASX vin 0 enhx enhbx nbx pbx                ldo_bias
XNLX   dnx  nbx  0   0       sg13_hv_nmos w=2u l=2u ng=1
VDNX   dnx  0    0.6

.control
set num_threads=1
save v(vin) v(ene) v(enhe) v(enhbe) v(enhx)
save i(vdnp) i(vdne) i(vdnx) i(vsnp) i(vsne)
tran 5n $&t_stop 0 50n

* currents in uA
let ip  = -i(vdnp)*1e6
let ie  = -i(vdne)*1e6
let ix  = -i(vdnx)*1e6
let iqp = i(vsnp)*1e6
let iqe = i(vsne)*1e6

* final values
let t_rest = $&t_off - 5u
let t_tail = $&t_stop - 5u
meas tran ibias      avg ip      from=$&t_rest to=$&t_off
meas tran ibias_en   avg ie      from=$&t_rest to=$&t_off
meas tran iq         avg iqp     from=$&t_rest to=$&t_off
meas tran iq_off     avg iqe     from=$&t_tail to=$&t_stop
meas tran i_novddl   avg ix      from=$&t_tail to=$&t_stop
meas tran enh_novddl avg v(enhx) from=$&t_tail to=$&t_stop

* last entry into the 10% band
let dev_p = abs(ip/ibias - 1)
let dev_e = abs(ie/ibias_en - 1)
meas tran t_in_p when dev_p=0.1 cross=last from=0 to=$&t_off
meas tran t_in_e when dev_e=0.1 cross=last from=$&t_en to=$&t_off

* On a slow ramp the current is inside the band before VIN is up, which counts as zero
let start_p = t_in_p - $&t_up
if start_p lt 0
  let start_p = 0
end
let start_e = t_in_e - $&t_en
if start_e lt 0
  let start_e = 0
end

* level shifter delays, EN at VDDL/2 to ENH or ENHB at VIN/2
let t_edge = $&t_en - 1u
meas tran a_rise  when v(ene)=$&vddl/2  rise=1 from=$&t_edge
meas tran z_rise  when v(enhe)=$&vdd/2  rise=1 from=$&t_edge
meas tran zb_fall when v(enhbe)=$&vdd/2 fall=1 from=$&t_edge
let t_edge = $&t_off - 1u
meas tran a_fall  when v(ene)=$&vddl/2  fall=1 from=$&t_edge
meas tran z_fall  when v(enhe)=$&vdd/2  fall=1 from=$&t_edge
meas tran zb_rise when v(enhbe)=$&vdd/2 rise=1 from=$&t_edge
let rise_ns = 1e9*(z_rise - a_rise)
let rise_b_ns = 1e9*(zb_fall - a_rise)
let fall_ns = 1e9*(z_fall - a_fall)
let fall_b_ns = 1e9*(zb_rise - a_fall)
if rise_b_ns gt rise_ns
  let rise_ns = rise_b_ns
end
if fall_b_ns gt fall_ns
  let fall_ns = fall_b_ns
end

* figures
let startup_us = start_p*1e6
let startup_en_us = start_e*1e6

* A loop that never started leaves its start-up time unprinted, so the row fails
if ibias gt 0.5
  echo "startup_us = $&startup_us"
else
  echo "no start after the VIN ramp, $&ibias uA"
end
echo "ibias_ua = $&ibias"
echo "iq_bias_ua = $&iq"
if ibias_en gt 0.5
  echo "startup_en_us = $&startup_en_us"
else
  echo "no start after EN, $&ibias_en uA"
end
echo "ibias_en_ua = $&ibias_en"
echo "iq_off_ua = $&iq_off"
echo "shift_rise_ns = $&rise_ns"
echo "shift_fall_ns = $&fall_ns"
echo "enh_novddl_v = $&enh_novddl"
echo "ibias_novddl_ua = $&i_novddl"
.endc

.end

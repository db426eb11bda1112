* psrr bench: supply rejection of the regulator at 100 kHz
* -----------------------------------------------------------------------------
* psrr.sp  VIN to VOUT rejection and pass gate tracking
* -----------------------------------------------------------------------------

.include ../spice/ldo_analog.spice

.param iload=10m

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vvin    vin 0 dc {vdd} ac 1
Vvddl   vddl_src 0 {vddl}
Rvddl   vddl_src vddl 2
Vvref   vref_src 0 1.1
Rvref   vref_src vref 10k
Vtref   tref_src 0 1.2
Rtref   tref_src tref 10k
Ven     en_src 0 {vddl}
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
Bload   vout 0 i={iload} * tanh(max(v(vout), 0) / 0.1)

* The start-up flag is bistable at DC; it is low once the regulator runs.
.nodeset v(vout)=1.2 v(xdut.xcore.su)=0 v(xdut.xcore.a)=0

.control
save v(vout) v(vin) v(xdut.y) v(xdut.xcore.su)

* operating point of the AC run
op
let vout_dc = v(vout)
let y_dc = v(xdut.y)
let su_dc = v(xdut.xcore.su)
echo "vout_dc_v = $&vout_dc"
echo "y_dc_v = $&y_dc"
echo "startup_flag_v = $&su_dc"

ac dec 40 1k 100meg
let rejection = -db(v(vout) / v(vin))
let tracking = abs(v(xdut.y) / v(vin))
meas ac psrr_1k_db     find rejection at=1k
meas ac psrr_100k_db   find rejection at=100k
meas ac psrr_1meg_db   find rejection at=1meg
meas ac vy_vin_100k    find tracking at=100k
.endc
.end

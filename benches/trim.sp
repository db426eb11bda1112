* trim bench: whole regulator with the trim search co-simulated
* -----------------------------------------------------------------------------
* trim.sp  trim search of the whole circuit at one load
* -----------------------------------------------------------------------------

.include ../spice/devcoreldo.spice

.param iload=1m
.param t_vin=1u t_rst=3u t_en=4u

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vvin    vin 0 pwl(0 0 {t_vin} {vdd})
Vvddl   vddl_src 0 {vddl}
Rvddl   vddl_src vddl 2
* A stiff 2 Ohm feed with no capacitance stalls the time step; a capacitor stands
* for the decoupling that every logic supply pin has (10 pF).
xvddl_decap vddl 0 cap_cmim w=82u l=82u
Vvref   vref_src 0 1.1
Rvref   vref_src vref 10k
Vtref   tref_src 0 1.2
Rtref   tref_src tref 10k

* -----------------------------------------------------------------------------
* Logic inputs, 1 ns edges
* -----------------------------------------------------------------------------

Vclk    clk_src 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
Rclk    clk_src clk 100
Vrst    rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vddl})
Rrst    rst_src rst_n 100
Ven     en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl})
Ren     en_src en 100
Vovr    ovr 0 0
Voc4    oc4 0 0
Voc3    oc3 0 0
Voc2    oc2 0 0
Voc1    oc1 0 0
Voc0    oc0 0 0

* -----------------------------------------------------------------------------
* Regulator, rail capacitance and load
* -----------------------------------------------------------------------------

xdut    vin 0 vout vddl vref tref en rst_n clk ovr oc4 oc3 oc2 oc1 oc0
+       done code4 code3 code2 code1 code0 devcoreldo
xrail   vout 0 cap_cmim w=258u l=258u
* The load fades out below 0.2 V, as a real sink would. It must not pull the
* rail below ground before the pass device turns on: the kit's rppd model
* fails numerically under a forward-biased body.
Bload   vout 0 i={iload} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

.control
save v(vout) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 90u
meas tran t_done when v(done)=0.5 rise=1
let t_settled = t_done + 4u
meas tran vout_untrimmed avg v(vout) from=28u to=30u
meas tran vout_trimmed avg v(vout) from=$&t_settled to=90u
meas tran bit4 find v(code4) at=89u
meas tran bit3 find v(code3) at=89u
meas tran bit2 find v(code2) at=89u
meas tran bit1 find v(code1) at=89u
meas tran bit0 find v(code0) at=89u
let code = 16*(bit4 gt 0.5) + 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
echo "trim_code = $&code"
.endc
.end

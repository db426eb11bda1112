* -----------------------------------------------------------------------------
* ldo_trim_digital.spice  trim logic co-simulated in Icarus
* -----------------------------------------------------------------------------

* The bridges take their levels from the parameter vddl, which the including
* deck must set to the VDDL supply. VDDL itself carries no current here.
* The outputs are ideal sources and must drive VDDL inverter gates only.

.subckt ldo_trim_digital VDDL VSS CLK RST_N EN OVR OC4 OC3 OC2 OC1 OC0 CMP
+ CODE4 CODE3 CODE2 CODE1 CODE0 DONE STRB

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

ain [%vd(CMP VSS) %vd(OC4 VSS) %vd(OC3 VSS) %vd(OC2 VSS) %vd(OC1 VSS) %vd(OC0 VSS)
+ %vd(OVR VSS) %vd(EN VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [d_cmp d_oc4 d_oc3 d_oc2 d_oc1 d_oc0 d_ovr d_en d_rst_n d_clk] trim_in

.model trim_in adc_bridge
+ in_low     = {vddl / 2}
+ in_high    = {vddl / 2}
+ rise_delay = 1e-9
+ fall_delay = 1e-9

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------

* The ivlng shim maps the first node of a vector to its most significant bit,
* so the order is that of din = {cmp, ovr_code, ovr, en, rst_n, clk} and
* dout = {strobe, done, code}.
alogic [d_cmp d_oc4 d_oc3 d_oc2 d_oc1 d_oc0 d_ovr d_en d_rst_n d_clk]
+ [d_strb d_done d_code4 d_code3 d_code2 d_code1 d_code0] trim_logic

.model trim_logic d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/logic/ldo_trim_cosim.vvp"]
+ delay      = 1e-9

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_strb]
+ [%vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)
+ %vd(DONE VSS) %vd(STRB VSS)] trim_out

.model trim_out dac_bridge
+ out_low    = 0
+ out_high   = {vddl}
+ out_undef  = {vddl / 2}
+ input_load = 1e-15
+ t_rise     = 1e-9
+ t_fall     = 1e-9

.ends ldo_trim_digital

* -----------------------------------------------------------------------------
* ldo_analog.spice  analog part of the regulator
* -----------------------------------------------------------------------------

* Logic inputs (EN, CODE, STRB) and the CMP output are VDDL levels. VS is the
* output sense node, joined to VOUT at the load; the 100 pF rail capacitance
* is the user's. ldo_analog_open leaves the joints of the three inner loops
* open for the probe benches (stage 1 to stage 2, the follower's shunt gate,
* the sense current), and the feedback line from the tap mux (FBT) to the
* amplifier (FBC); ldo_analog closes them.

.subckt ldo_analog VIN VSS VDDL VOUT VS VREF TRIM_REF EN CODE4 CODE3 CODE2 CODE1
+ CODE0 STRB CMP
xopen VIN VSS VDDL VOUT VS VREF TRIM_REF EN CODE4 CODE3 CODE2 CODE1 CODE0 STRB CMP
+ X X NF NF SENSE SENSE FB FB ldo_analog_open
.ends ldo_analog

.subckt ldo_analog_open VIN VSS VDDL VOUT VS VREF TRIM_REF EN CODE4 CODE3 CODE2
+ CODE1 CODE0 STRB CMP XO XG NFD NFG SENSEP SENSEC FBT FBC

* -----------------------------------------------------------------------------
* Enable and bias
* -----------------------------------------------------------------------------

xlevel_en   VDDL VIN VSS EN ENH ENHB ldo_levelup
xbias       VIN VSS ENH ENHB NB PB ldo_bias

* -----------------------------------------------------------------------------
* Regulation loop
* -----------------------------------------------------------------------------

xstart      VIN VSS ENH ENHB Y ENA VS ldo_start
xassist     VIN VSS VREF VR FBC VS XO D T Y NB PB ENHB DLY ldo_assist
xcore       VIN VSS VR FBC Y SENSEC NB PB XO XG NFD NFG D T ldo_core
xfast       VIN VSS VS XO SENSEC NB PB ENHB DLY ldo_fast
xpass       VIN Y VOUT SENSEP ldo_pass
xdroop      VIN VSS VS Y XO ENHB NB PB ENA ldo_droop

* -----------------------------------------------------------------------------
* Divider and tap selection
* -----------------------------------------------------------------------------

xdivider    VS VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+           T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 ldo_divider
xlevel_c0   VDDL VIN VSS CODE0 C0 CB0 ldo_levelup
xlevel_c1   VDDL VIN VSS CODE1 C1 CB1 ldo_levelup
xlevel_c2   VDDL VIN VSS CODE2 C2 CB2 ldo_levelup
xlevel_c3   VDDL VIN VSS CODE3 C3 CB3 ldo_levelup
xlevel_c4   VDDL VIN VSS CODE4 C4 CB4 ldo_levelup
xtapmux     VS VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+           T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+           C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4 FBT ldo_tapmux

* -----------------------------------------------------------------------------
* Trim comparator
* -----------------------------------------------------------------------------

xcomparator VIN VDDL VSS VOUT TRIM_REF STRB CMP ldo_comparator

.ends ldo_analog_open

* -----------------------------------------------------------------------------
* devcoreldo.spice  macro top for simulation, trim logic in d_cosim
* -----------------------------------------------------------------------------

* The trim logic runs in Icarus through d_cosim; every one of its outputs
* reaches the analog part through VDDL inverters inside the receiving cells.

.include ldo_analog.spice
.include ldo_trim_digital.spice

.subckt devcoreldo VIN VSS VOUT VDDL VREF TRIM_REF EN RST_N CLK OVR
+ OVR_CODE4 OVR_CODE3 OVR_CODE2 OVR_CODE1 OVR_CODE0
+ TRIM_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0

xanalog VIN VSS VDDL VOUT VOUT VREF TRIM_REF EN TRIM_CODE4 TRIM_CODE3 TRIM_CODE2
+       TRIM_CODE1 TRIM_CODE0 STRB CMP ldo_analog
xlogic  VDDL VSS CLK RST_N EN OVR OVR_CODE4 OVR_CODE3 OVR_CODE2 OVR_CODE1
+       OVR_CODE0 CMP TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+       TRIM_DONE STRB ldo_trim_digital

.ends devcoreldo

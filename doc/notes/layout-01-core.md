# Drawn core: capacitor area and resistor length

## Failure

The first layout of ldo_core failed two checks. The kit's DRC refused C_C as one
115 um square cap_cmim, because rule MIM.g allows at most 5625 um2 for one
capacitor (13225 um2 drawn). LVS then refused RLS drawn as one straight rppd of
l = 390 um, reading 400.62 um against the schematic's 390 um.

## Fix

C_C is drawn as a 2 by 2 array of 57.5 um units, which LVS merges into the
schematic's one device. RLS is described as the PCell draws a bent resistor,
ten stripes of 38.35 um (`l=38.35u b=9`), which the model reads as the same
390 um and 200 kOhm. With both, `signoff run signoff/ldo_core.toml` passed drc,
lvs, pex and its follower row.

The fast path's C_K (115 um) and C_ps (140 um) break the same MIM.g rule and
must be split in the same way when ldo_fast is drawn.

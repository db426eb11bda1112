# ----------------------------------------------------------------------------
# sheet.toml  configuration of the datasheet table's test case
# ----------------------------------------------------------------------------

include = "signoff/sheet.limits.toml"

[[spec]]
name   = "hold_ripple_mv"
figure = "loadstep.hold_ripple_mv"
max    = 5
unit   = "mV"
about  = "ripple in the hold"

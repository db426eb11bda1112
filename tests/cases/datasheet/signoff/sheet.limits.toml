# ----------------------------------------------------------------------------
# sheet.limits.toml  rows of the datasheet table's test case
# ----------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "vout_trimmed"
figure = "trim.vout_trimmed"
min    = 1.182
max    = 1.218
unit   = "V"
about  = "VOUT after the trim search"

[[spec]]
name   = "trim_step_min"
figure = "steps.step_min_mv"
min    = 4
unit   = "mV"
about  = "smallest trim step"

[[spec]]
name   = "trim_step_max"
figure = "steps.step_max_mv"
max    = 7
unit   = "mV"
about  = "largest trim step"

[[spec]]
name    = "undershoot_stretch"
figure  = "loadstep.undershoot_mv"
max     = 80
unit    = "mV"
stretch = true
about   = "load-step undershoot"

[[spec]]
name    = "vout_untrimmed"
figure  = "trim.vout_untrimmed"
unit    = "V"
stretch = true
about   = "VOUT at the mid-scale code"

[[spec]]
name      = "vout_trimmed_model_3sigma"
figure    = "model_trim.trim_error_mv"
min       = -18
max       = 18
unit      = "mV"
samples   = 200
statistic = "3sigma"
about     = "model: VOUT after trim minus 1.2 V"

[[spec]]
name      = "comparator_offset_sigma"
figure    = "comparator.offset_mv"
max       = 2.5
unit      = "mV"
samples   = 30
statistic = "sigma"
about     = "comparator offset"

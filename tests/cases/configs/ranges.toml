# Rows of both output ranges and a range change
include = "configs/ranges.limits.toml"

[[spec]]
name = "output_0v9"
about = "Output in the 0.9 V range at 0.1 and 2 mA"
figure = "regulation.vout_0v9"
min = 0.8625
max = 0.9375
unit = "V"

[[spec]]
name = "range_raise"
about = "VSEL changed from 0.9 to 1.2 V while enabled, until VOUT enters 1.15 to 1.25 V"
figure = "range_change.t_raise_us"
max = 10
unit = "us"

[[spec]]
name = "undershoot_0v9"
about = "Undershoot in the 0.9 V range for a 0.1 to 2 mA step"
figure = "loadstep.undershoot_0v9_mv"
max = 150
unit = "mV"

[[spec]]
name = "wakeup_0v9"
about = "Enable to within 2% of final in the 0.9 V range"
figure = "wakeup_0v9.t_wake_us"
max = 5
unit = "us"

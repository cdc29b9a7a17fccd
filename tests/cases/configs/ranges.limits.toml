# Included rows of the 1.2 V range

[[spec]]
name = "output"
about = "Output at 0.1 and 2 mA"
figure = "regulation.vout"
min = 1.15
max = 1.25
unit = "V"

[[spec]]
name = "wakeup"
about = "Enable to within 2% of final"
figure = "wakeup.t_wake_us"
max = 5
unit = "us"

[[spec]]
name = "wakeup_fast"
about = "Enable to within 2% of final"
figure = "wakeup.t_wake_us"
max = 1
unit = "us"
stretch = true

# Two corners in the locked file's form, for the corner reader's test

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
params = {dose_dvth = 0.0, dose_mu = 1.0}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.6
temp = 125
res = "low"
cap = "low"
params = {dose_dvth = 0.05, dose_mu = 0.9}

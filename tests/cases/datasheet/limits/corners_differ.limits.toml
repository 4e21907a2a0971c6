# A copy of the drawn cell's limits for the datasheet generator's tests, written for the tests:
# the fast corner at -20 C instead of -40 C, so that the two limits files give different corners.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"
params = { vcc = 1.5, fref = 312.5e6 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcc = 1.425, fref = 318.75e6 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcc = 1.575, fref = 306.25e6 }

[[spec]]
name = "static_phase_error_extracted"
figure = "sspd.phase_err_ps"
cell = "sspd_cp"
min = -3
max = 3
unit = "ps"
about = "Static phase error of the drawn sampler and pump cell, extracted (capacitance only), untrimmed, nominal devices"

# Limits of the datasheet table case: three corners and eight rows

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.3
temp = -40
res = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"

[[spec]]
name = "tc_trimmed_3v3"
figure = "trim.tc_3v3_ppm"
max = 25
unit = "ppm/degC"

[[spec]]
name = "psrr_100hz"
figure = "psrr.psrr_100hz_db"
min = 40
at = {temp = [27, 125], vdd = [2.3, 3.6]}
corners = ["tt", "slow_cold"]
unit = "dB"

[[spec]]
name = "vref_trimmed_3v3"
figure = "trim.vref_error_3v3_pct"
min = -0.3
max = 0.3
unit = "%"

[[spec]]
name = "vref_untrimmed_sigma"
figure = "trim.vref_untrimmed_v"
samples = 20
statistic = "sigma"
stretch = true
corners = ["tt"]
unit = "V"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_uvrms"
max = 15
stretch = true
unit = "uVrms"

[[spec]]
name = "supply_current"
figure = "startup.idd_ua"
max = 10
corners = ["tt"]
unit = "uA"

[[spec]]
name = "startup_settle"
figure = "startup.settle_us"
max = 100
at = {temp = [-40, 125]}
corners = ["tt"]
unit = "us"

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 0.5
unit = "mV"

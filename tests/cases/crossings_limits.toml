kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 105
res = "high"
cap = "high"

[[spec]]
name = "gain_band"
figure = "ac.gain_min_db"
min = 12
unit = "dB"

[[spec]]
name = "gain500_tt"
figure = "ac.gain500_db"
corners = ["tt"]
stretch = true
unit = "dB"

[[spec]]
name = "gain500_ss_hot"
figure = "ac.gain500_db"
corners = ["ss_hot"]
stretch = true
unit = "dB"

[[goal]]
figure = "gain_spread_db"
value = "abs(spec.gain500_ss_hot - spec.gain500_tt)"
max = 2.5

[[spec]]
name = "flatness"
figure = "ac.flatness_db"
max = 0.5
stretch = true
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_min_db"
min = 14
samples = 16
unit = "dB"

[[spec]]
name = "irn"
figure = "noise.irn_nv"
max = 2.3
corners = ["tt", "ss_hot"]
at = {temp = 105}
reason = "the noise limit holds at 105 C"
unit = "nV/rtHz"

[[spec]]
name = "irn_typical"
figure = "noise.irn_nv"
max = 1.5
corners = ["tt"]
stretch = true
unit = "nV/rtHz"

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 32
corners = ["tt"]
reason = "power is bounded at the typical corner only"
unit = "mW"

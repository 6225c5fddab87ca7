include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "headroom"
figure = "startup.tail_vds_min_v"
min = 0.15
unit = "V"

[[spec]]
name = "chain_corners"
figure = "chain.gain_db"
min = 12
unit = "dB"

[[corner]]
name = "hot_low"
process = "ss"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "cold_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

# a tester's window, set apart at 27 C and 1.8 V, which no crossing runs
[[spec]]
name = "headroom_test"
figure = "startup.tail_vds_min_v"
min = 0.3
at = {temp = 27, vdd = 1.8}
unit = "V"

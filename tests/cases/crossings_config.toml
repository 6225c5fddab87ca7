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

include = "tests/cases/crossings/rows.toml"

[[corner]]
name = "cold_low"
process = "ss"
vdd = 1.14
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "hot_high"
process = "ff"
vdd = 1.26
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

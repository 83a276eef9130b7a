kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
about = "gain at 100 MHz (extracted)"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 5
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "supply power (transistors)"

[[spec]]
name = "eye"
figure = "model.eye_pct"
min = 50
unit = "%"
stretch = true
about = "eye height (model)"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "count"
corners = ["tt"]
reason = "no analog corner"
about = "failed checks of the logic bench"

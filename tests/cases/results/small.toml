include = "tests/cases/results/small.limits.toml"

[library]
cells = ["stage", "bias"]
schematic = "cells/{cell}.spice"

[[spec]]
name = "offset"
figure = "mismatch.offset_mv"
max = 2
unit = "mV"
samples = 2
corners = ["slow", "fast"]
reason = "widest spread"
about = "output offset over mismatch samples (transistors)"

[[spec]]
name = "margin"
figure = "mismatch.margin_v"
min = 0.05
unit = "V"
samples = 2
about = "saturation margin over mismatch samples (transistors)"

[[spec]]
name = "common_mode"
figure = "ac.common_mode_v"
min = 0.25
max = 0.65
unit = "V"
about = "output common mode (transistors)"

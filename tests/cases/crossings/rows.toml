[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 10
unit = "us"
about = "settling time of the bias"

[[spec]]
name = "margin"
figure = "op.pair_margin_mv"
min = 50
unit = "mV"
about = "saturation margin of the pair"

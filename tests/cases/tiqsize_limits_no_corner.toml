kind = "analog"
kit = "sky130"

[[spec]]
name = "sizing_even"
figure = "sizing.even_error_mv"
max = 15
unit = "mV"

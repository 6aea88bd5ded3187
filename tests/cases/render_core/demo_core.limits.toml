# Demo corners and the core's row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "core_converter_pole"
figure = "core.s2d_pole_mhz"
max = 1.0
unit = "MHz"
about = "converter pole of the core alone"

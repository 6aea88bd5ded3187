# Demo corners and rows
kind = "models"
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
name = "tz_high"
figure = "ac.tz_hg_dbohm"
min = 70.0
unit = "dBohm"
about = "differential transimpedance at 20 MHz, high gain"

[[spec]]
name = "bandwidth"
figure = "ac.bw_hg_mhz"
min = 200.0
unit = "MHz"
about = "upper -3 dB frequency, high gain"

[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_hg_mhz"
min = 300.0
unit = "MHz"
stretch = true
about = "upper -3 dB frequency, high gain"

[[spec]]
name = "power"
figure = "idle.power_mw"
max = 13.0
unit = "mW"
corners = ["tt"]
about = "supply power with no input"

[[spec]]
name = "model_agreement"
figure = "model.tz_error_db"
min = -1.0
max = 1.0
unit = "dB"
about = "model less transistors"

* Single-to-differential converter
.subckt s2d_lpf tia inp inn vcm vss

* coupling capacitor, 2 pF
* frees the pair's input level from the inverter's trip point
xcc tia inp sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* bias resistor, 500 kOhm from vcm
* high-pass corner with Cc near 160 kHz
xrb inp vcm vss sky130_fd_pr__res_high_po w=0.69 l=1060

* low-pass to inn, 250 kOhm and 1 pF
* Both pair inputs take their DC level through the same path from vcm, so the converter adds no offset.
xrs inp inn vss sky130_fd_pr__res_high_po w=0.69 l=530
xcs inn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads, until drawn
cwinp inp vss 10f
cwinn inn vss 5f
.ends s2d_lpf

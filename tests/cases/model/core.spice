* rx_core as Magic extracts it, one finger a role, with the input stage's nets labelled
.subckt rx_core iin fb tia inp inn gain_hi vbp vcm vdd vss
X0 tia iin xtia_rail xtia_rail sky130_fd_pr__pfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.35
X1 xtia_rail iin tia xtia_rail sky130_fd_pr__pfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.35
X2 tia iin vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=0.15
X3 tia xtia_gate3 vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=0.15
X4 vdd vbp tia vdd sky130_fd_pr__pfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.5
X5 xtia_lgmid xtia_swgate xtia_lgsrc xtia_swbody sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=10.42 as=2.1 ps=10.42 w=10 l=0.15
X6 xtia_swbody xtia_swgate xtia_lgsrc xtia_swbody sky130_fd_pr__nfet_01v8_lvt ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X7 xtia_swbody gain_hi vss vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.21 ps=1.42 w=1 l=0.15
X8 xtia_swgate gain_hi vdd vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.62 ps=4.62 w=2 l=0.15
X9 xtia_swgate gain_hi vss vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X10 xtia_rail gain_hi vdd vdd sky130_fd_pr__pfet_01v8 ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X11 vss xtia_rail vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=4
X12 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=0 ps=0 w=5 l=0.15
X13 fb iin vss sky130_fd_pr__res_high_po w=2 l=14.15
X14 fb xtia_lgmid vss sky130_fd_pr__res_high_po w=6 l=1.775
X15 xtia_lgsrc iin vss sky130_fd_pr__res_high_po w=6 l=0.56
X16 iin xtia_gate3 vss sky130_fd_pr__res_high_po w=1 l=0.75
X17 vdd xtia_rail vss sky130_fd_pr__res_high_po_5p73 l=2.3
X18 vdd xtia_rail vss sky130_fd_pr__res_high_po_5p73 l=2.3
X19 tia inp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 iin tia 2e-15
Cw1 xtia_lgmid xtia_lgsrc 3e-14
.ends rx_core

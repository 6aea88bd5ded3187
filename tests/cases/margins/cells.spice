* rx_core, extracted by Magic
.subckt rx_core iin fb tia inp inn gain_hi vbp vcm vdd vss
X0 vdd iin tia vdd sky130_fd_pr__pfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.35
X1 tia iin vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.35
X2 tia iin vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=0.15
X3 tia xtia_gate3 vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=0.15
X4 vdd vbp tia vdd sky130_fd_pr__pfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.5
X5 xtia_lgmid xtia_swgate xtia_lgsrc xtia_swbody sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=10.42 as=2.1 ps=10.42 w=10 l=0.15
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=0 ps=0 w=5 l=0.15
X7 iin xtia_gate3 vss sky130_fd_pr__res_high_po w=1 l=0.75
X8 tia xtia_spare vss vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=0.15
.ends rx_core
.subckt gain_stage inp inn outp outn gain_hi vbn vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm5 tail gain_hi tailn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr1 vdd outp vss sky130_fd_pr__res_high_po w=4 l=31.96
.ends gain_stage
.subckt sf_driver inp inn outp outn vbn vdd vss
xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9 $ follower
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9 $ follower
xm3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74
xm4 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74
.ends sf_driver
.subckt beta_bias vbn vbp vcm vdd vss
xm7 gate_p sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=1 nf=1 ad=1.183 as=1.183 pd=8.74 ps=8.74
xm13 vcm gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=12
+ ad=8.7 as=10.15 pd=63.48 ps=74.06
xm15 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends beta_bias

* Gain stage
.subckt gain_stage inp inn outp outn gain_hi vbn vdd vss

* Amplify with the lvt pair
* W/L of 20 holds gm/Id near 10 at ss_cold, so the 500 uA low-gain pulse stays linear
xm1 outn inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2 outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Sink 150 uA into each side from vbn
xm3 tailp vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4 tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Degenerate the pair in low gain
* gain_hi high shorts the two tails, so high gain sees one tail. Low gain opens the switch and
* leaves Rd between the sources, for a gain of 0.93 to 1.00 over the corners (ac bench). The loads
* and the output level then stay the same in both gains.
xm5 tailp gain_hi tailn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide, so its resistance stays small against the pair's 1/gm
xrd tailp tailn vss sky130_fd_pr__res_high_po w=1 l=10 $ 10 squares, about 3.5 kOhm, as Rf reads 2.50 kOhm for its 7.1

* Load each side with 2.7 kOhm, for a gain of 3.2 at tt
* 4 um wide for matching
xr1 vdd outp vss sky130_fd_pr__res_high_po w=4 l=31.96
xr2 vdd outn vss sky130_fd_pr__res_high_po w=4 l=31.96

* Limit the bandwidth
* The noise row integrates up to 1 GHz, so about 29 fF across the outputs holds the stage's pole near 610 MHz at tt (model bench).
* At 3.9 um the high-gain bandwidth at ff, 1.62 V, 85 C with high resistors fell to 292 MHz, under the 300 MHz stretch row.
* Below 3.65 um Rf's noise at tt leaves its 20 % band in the design review's breakdown.
xc1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
.ends gain_stage

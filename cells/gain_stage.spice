* Gain stage
.subckt gain_stage inp inn outp outn gain_hi vbn vdd vss

* Amplify with the lvt pair
* W/L of 20 holds gm/Id near 10 at ss_cold, so the 500 uA low-gain pulse stays linear
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Sink the 300 uA tail from vbn
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* Load each side with 2.7 kOhm, for a gain of 3.2 at tt
* 4 um wide for matching
xr1 vdd outp vss sky130_fd_pr__res_high_po w=4 l=31.96
xr2 vdd outn vss sky130_fd_pr__res_high_po w=4 l=31.96

* Shunt the loads in low gain, 1.85 kOhm for a gain of 1.4 at tt
* The switch sits on the vdd side of its resistor, so its drain capacitance stays off the output in high gain.
xm4 shuntp gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm5 shuntn gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xr3 shuntp outp vss sky130_fd_pr__res_high_po w=4 l=21.5
xr4 shuntn outn vss sky130_fd_pr__res_high_po w=4 l=21.5

* Limit the bandwidth
* The noise row integrates up to 1 GHz, so about 25 fF across the outputs holds the stage's pole near 565 MHz at tt (model bench).
xc1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
.ends gain_stage

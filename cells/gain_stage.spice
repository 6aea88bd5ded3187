* Gain stage
.subckt gain_stage inp inn outp outn gain_hi vbn vdd vss

* Amplify with the lvt pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/Id 15 at tt, 17 at ss_cold
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/Id 15 at tt, 17 at ss_cold

* Sink the tail current
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 300 uA from vbn

* Load the drains
xr1 vdd outp vss sky130_fd_pr__res_high_po w=4 l=17 $ 1.48 kOhm for a gain of 3.1 at tt, 4 um wide to match
xr2 vdd outn vss sky130_fd_pr__res_high_po w=4 l=17 $ 1.48 kOhm for a gain of 3.1 at tt, 4 um wide to match

* Shunt the loads in low gain
* The switch sits on the vdd side of its resistor, so its drain capacitance stays off the output in high gain.
xm4 shuntp gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 230 Ohm on at tt
xm5 shuntn gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 230 Ohm on at tt
xr3 shuntp outp vss sky130_fd_pr__res_high_po w=4 l=12.5 $ 1.1 kOhm, with the switch it halves the gain
xr4 shuntn outn vss sky130_fd_pr__res_high_po w=4 l=12.5 $ 1.1 kOhm, with the switch it halves the gain

* Limit the bandwidth
* The channel noise is integrated up to 1 GHz, so this capacitor holds the stage near 800 MHz at tt.
xc1 outp outn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 44 fF across the outputs

.ends gain_stage

* Source follower driver
.subckt sf_driver inp inn outp outn vbn vdd vss

* Follow the stage outputs
xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5.4 mS at 500 uA, gain 0.87 with body effect
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5.4 mS at 500 uA, gain 0.87 with body effect

* Sink the follower currents
xm3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 500 uA from vbn at tt, Vds 0.36 V against Vdsat 0.18 V at ss_cold
xm4 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 500 uA from vbn at tt, Vds 0.36 V against Vdsat 0.18 V at ss_cold

.ends sf_driver

* Source follower driver
.subckt sf_driver inp inn outp outn vbn vdd vss

* Follow the stage outputs
* lvt at W 40 sits 0.15 V lower in Vgs than nfet_01v8 at W 20, which left the sinks in triode at ss_hot.
xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outp 0.42 V at ss_hot, gain 0.87 to 0.90
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outn 0.42 V at ss_hot, gain 0.87 to 0.90

* Sink the follower currents
xm3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 520 uA from vbn at tt, Vds 0.42 V against Vdsat 0.29 V at ss_hot
xm4 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 520 uA from vbn at tt, Vds 0.42 V against Vdsat 0.29 V at ss_hot

.ends sf_driver

* Beta-multiplier bias
.subckt beta_bias vbn vbp vcm vdd vss

* Set the reference current
* xm1 and xm2 run near weak inversion, where the current spreads least over the corners.
xm1 drain1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA at tt
xm2 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight times xm1, 80 mV across xr1
xr1 source2 vss vss sky130_fd_pr__res_high_po w=1 l=48.6 $ 16 kOhm for 5 uA at tt
* The gate_p mirror is wide for its current, so that xm13 keeps 0.1 V over Vdsat at ss, 1.62 V, 85 C with
* low resistors. At half the width it kept 37 mV there.
xm3 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps gate_p 0.7 V above vss at ss_cold
xm4 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xm3

* Hold both drains at one level
* The cascode gates sit on vbn, about 0.2 V above gate_n. Without the cascodes the drain of xm2
* follows gate_p, and the input-stage source spreads from -30% to +38% over the corners instead of -26% to +34%.
xm1c gate_n vbn drain1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt, so xm1 keeps 0.24 V of Vds or more
xm2c gate_p vbn drain2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight times xm1c, so its Vgs falls by the drop across xr1

* Start the core from zero current
* The start-up lets go only once gate_n and vbn are both up, because the cascodes hold the core off while vbn is low.
xm5 sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.3 to 1 uA over corners
xm6 sense gate_n sense_low vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of xm1, five times the pull-up or more
xm6b sense_low vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA from vbn
xm7 gate_p sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls gate_p down, off once the core runs

* Mirror into vbn
xm8 vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight times xm3
xm9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=1 nf=1
+ ad=1.183 as=1.183 pd=8.74 ps=8.74 $ trimmed for 300 uA in the 30 um tail at 0.4 V
xc1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Mirror into vbp
xm10 reference_gate gate_n vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight times xm1, saturated at 0.2 V at ss_cold
xm11 reference reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.97 l=0.5 nf=1
+ ad=1.151 as=1.151 pd=8.52 ps=8.52 $ trimmed for 600 uA in the 60 um source at 0.85 V
* xm12 holds the drain of xm11 near 0.85 V, where the input-stage source has its drain, so both see one Vds.
* It sits in its own n-well tied to its source, and drops into triode at the fast corners.
xm12 reference_gate vss reference reference sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so its Vsg sets the drain of xm11

* Filter vbp
* The input-stage source copies this branch 15 times over, so its noise is filtered above 160 kHz.
* vbp feeds gates alone, so the resistor drops no DC.
xr3 reference_gate vbp vss sky130_fd_pr__res_high_po w=0.69 l=1060 $ 500 kOhm
xc2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Replicate the gain-stage pair
xm13 vcm gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=12
+ ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 7.5 times xm3, 37.5 uA
xm14 vcm vcm replica vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the gain-stage pair at its density, source raised as the pair's
xr2 replica vss vss sky130_fd_pr__res_high_po w=1 l=31 $ 10 kOhm, 0.31 V at ss_cold and rising with temperature
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Estimate the wire loads until drawn
cwgaten gate_n vss 10f
cwgatep gate_p vdd 10f
cwdrain1 drain1 vss 5f
cwdrain2 drain2 vss 5f
cwsource2 source2 vss 5f
cwsense sense vss 5f
cwsenselow sense_low vss 5f
cwreference reference vdd 5f
cwreferencegate reference_gate vdd 5f
cwreplica replica vss 5f
.ends beta_bias

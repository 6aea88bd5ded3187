* VCF input stage
.subckt vcf_tia iin fb tia rail gain_hi vbp vdd vss

* Invert with Mp1 and Mn2, Mp1 at 0.18 mA at ss_cold, 0.89 mA at tt and 1.77 mA at ff_hot
* lvt at the shortest modelled length keeps Vsg overdrive at ss_cold, 1.62 V.
xmp1 tia iin rail rail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9
* Mn2 sets the trip point near vdd/2 against Mp1.
xmn2 tia iin vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* Feed forward through Mn3
* Mn3 shares Vgs with Mn2, so its current is set by the width ratio and fed by Mp4.
xmn3 tia gate3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* Rg, about 620 ohm, takes Mn3 out of the loop well above the band.
xrg iin gate3 vss sky130_fd_pr__res_high_po w=1 l=0.75

* Source 600 uA into the feedforward path from vbp
* Eight 7.5 um fingers are drawn four either side of Mp1 for a common centroid.
xmp4 tia vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8
+ ad=8.7 as=10.875 pd=62.32 ps=77.9

* Close the loop through Rf, 2.5 kOhm
* 2 um wide for a tighter value
xrf fb iin vss sky130_fd_pr__res_high_po w=2 l=14.15

* Add the low-gain path
* Rf_lg and the closed switch bring Rf_eff to 270 to 389 ohm, (gm1 + gm2) Rf_eff 2.6 to 3.8 (model bench)
* Rf_lg1 is 3.8 um wide, not 6, so that the higher loop gain keeps the 500 uA pulse linear at ss_cold.
* Its length stays, because a longer Rf_lg1 put its fb via field onto the gain_hi route above it.
xrflg1 fb lgmid vss sky130_fd_pr__res_high_po w=3.8 l=1.775
xrflg2 lgsrc iin vss sky130_fd_pr__res_high_po w=6 l=0.56
* The switch sits between the two parts of Rf_lg. The 100 ohm part on the iin side lifts its source
* by about as much as iin falls at 500 uA, so Vgs and Ron stay put through the pulse.
* Isolated p-well over deep n-well, body on its source when closed, so no body effect at mid-rail.
xmsw lgmid swgate lgsrc swbody sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20
+ ad=29.0 as=31.9 pd=205.8 ps=226.4

* Close a pfet beside the switch when gain_hi is low
* At fs, 1.62 V, -40 C the trip point rises to 0.93 V and the nfet alone sits below its threshold
* (195 ohm, low-gain transimpedance 51.2 dBOhm), while the fast pfet sees 0.93 V of Vsg there.
* Its well sits on the quiet rail, above both ends.
xmswp lgmid gain_hi lgsrc rail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 92 ohm at fs_cold, where the nfet reads 164 ohm

* Switch the well
* Tie the well to vss while the switch is open, so that its junctions load ground instead of
* bridging Rf; a well tied to its source halved the high-gain bandwidth.
xmbs swbody swgate lgsrc swbody sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbg swbody gain_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the switch gate, closed when gain_hi is low
xmpg swgate gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng swgate gain_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter Mp1's local rail
* Mp1 alone runs from a 100 ohm, 24 pF low-pass near 66 MHz, so supply ripple above the band stays
* off its source and well. Mp4 stays on vdd, because its gate filter already holds vbp to vdd.
xrr1 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=2.3 $ two 200 ohm segments in parallel, a drop of 21, 91 and 158 mV at ss_cold, tt and ff_hot (op bench)
xrr2 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=2.3
xcr vss rail vss vss sky130_fd_pr__nfet_01v8 w=720 l=4 nf=72
+ ad=104.4 as=107.3 pd=740.88 ps=761.46 $ 24 pF in inversion; L 4 keeps the channel's series resistance near 2 ohm

* Hold the former rail bypass off
* A bypass closed in low gain stepped the rail's drop by 21 to 158 mV on every change of gain_hi,
* and Cc with the Cs share turned the step into a differential tail of microseconds. The rail now
* keeps one level in both gains. The row stays drawn because its strips carry vdd and the rail bus.
xmbp rail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
+ ad=29.0 as=30.45 pd=211.6 ps=222.18

.ends vcf_tia

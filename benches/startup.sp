Start-up of the bias after a supply ramp

* ramp the supply from 0 V over 10 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vbn vbp vcm vdd 0 beta_bias

* load vbn and vcm as the gain stage does
rgate vcm gate 1meg
xpairp vdd gate tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpairn vdd gate tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* sink the follower currents
rsinkp vdd sinkp 1.2k
xsinkp sinkp vbn 0 0 sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74
rsinkn vdd sinkn 1.2k
xsinkn sinkn vbn 0 0 sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74

* feed the input stage's node near 0.85 V
xsource feed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
rfeed feed 0 1.4k

.control
save vdd xbias.source2

* read the reference at the full supply
op
let iref_op = v(xbias.source2)
set iref_op = $&iref_op
echo "operating point: $iref_op V across the multiplier resistor"

* run the ramp and settle
tran 10n 40u 0 10n
let meas_sig = v(xbias.source2)
let meas_t0 = 10e-6
.endc
.include $ROOT/benches/meas/settle.inc
.control

* compare the end of the ramp run with the operating point
* An operating point at zero current gives no ratio, and a core that never started gives no settling time.
let iref_end = meas_sig[length(meas_sig) - 1]
echo "end of transient: $&iref_end V across the multiplier resistor"
if $iref_op > 1e-3
  let iref_ratio = iref_end / $iref_op
  echo "iref_ratio = $&iref_ratio"
else
  echo "no reference current in the operating point"
end
if iref_end > 1e-3
  let settle_us = meas_settle * 1e6
  echo "settle_us = $&settle_us"
else
  echo "no reference current at the end of the transient"
end
.endc
.end

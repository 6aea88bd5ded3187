Bias levels
.include setup.inc
vdd vdd 0 {vdd}
xbias vbn vbp vcm vdd 0 beta_bias

* wire loads, as in the channel
cwvbn vbn 0 30f
cwvbp vbp 0 20f
cwvcm vcm 0 20f

.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcm_v = v(vcm)
let bias_ua = -i(vdd) * 1e6
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcm_v = $&vcm_v"
echo "bias_ua = $&bias_ua"
.endc
.end

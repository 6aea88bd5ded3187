Gain stage alone
.include setup.inc
vdd vdd 0 {vdd}
vgain gain_hi 0 {gain_level}
vbn vbn 0 {vbn_level}

* inputs at vcm, with a step source on each side for the static sweep
vcmp cmp 0 {vcm_level}
vcmn cmn 0 {vcm_level}
vinp inp cmp dc 0 ac 0.5
vinn inn cmn dc 0 ac 0.5 180
xgain inp inn midp midn gain_hi vbn vdd 0 gain_stage

* next stage, with its own load
xdrv midp midn outp outn vbn vdd 0 sf_driver
cwinp inp 0 15f
cwinn inn 0 15f
cwmidp midp 0 10f
cwmidn midn 0 10f
cloadp outp 0 120f
cloadn outn 0 120f

.control

* output levels
op
let midp_v = v(midp)
let midn_v = v(midn)
let tail_v = v(xgain.tailp)
echo "midp_v = $&midp_v"
echo "midn_v = $&midn_v"
echo "tail_v = $&tail_v"

* gain near DC and at 300 MHz
ac lin 1 20e6 20e6
let gain = v(midp) - v(midn)
let gain_low_re = real(gain)
let gain_low_im = imag(gain)
echo "gain_low_re = $&gain_low_re"
echo "gain_low_im = $&gain_low_im"
ac lin 1 300e6 300e6
let gain = v(midp) - v(midn)
let gain_high_re = real(gain)
let gain_high_im = imag(gain)
echo "gain_high_re = $&gain_high_re"
echo "gain_high_im = $&gain_high_im"

* output noise with the inputs held
noise v(midp,midn) vinp dec 50 1e6 1e9
setplot previous
wrdata gain_noise.txt onoise_spectrum

* static transfer, inp stepped against inn
dc vinp -0.6 0.6 5m
wrdata gain_static.txt v(midp) v(midn)
.endc
.end

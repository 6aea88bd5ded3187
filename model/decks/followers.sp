Source followers alone
.include setup.inc
vdd vdd 0 {vdd}
vbn vbn 0 {vbn_level}

* inputs at the gain stage's output levels, with a step source on each side
vmidp midp 0 {midp_level}
vmidn midn 0 {midn_level}
vinp inp midp dc 0 ac 0.5
vinn inn midn dc 0 ac 0.5 180
xdrv inp inn outp outn vbn vdd 0 sf_driver

* comparator and wire load
cloadp outp 0 120f
cloadn outn 0 120f

.control

* output levels
op
let outp_v = v(outp)
let outn_v = v(outn)
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"

* gain near DC and at 2 GHz
ac lin 1 20e6 20e6
let gain = v(outp) - v(outn)
let gain_low_re = real(gain)
let gain_low_im = imag(gain)
echo "gain_low_re = $&gain_low_re"
echo "gain_low_im = $&gain_low_im"
ac lin 1 2e9 2e9
let gain = v(outp) - v(outn)
let gain_high_re = real(gain)
let gain_high_im = imag(gain)
echo "gain_high_re = $&gain_high_re"
echo "gain_high_im = $&gain_high_im"

* output noise with the inputs held
noise v(outp,outn) vinp dec 50 1e6 1e9
setplot previous
wrdata follower_noise.txt onoise_spectrum

* static transfer of each side
dc vinp -1.2 0.6 5m
wrdata follower_static_p.txt v(outp)
dc vinn -1.2 0.6 5m
wrdata follower_static_n.txt v(outn)
.endc
.end

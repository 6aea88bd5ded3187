Receiver core alone
.include setup.inc
vdd vdd 0 {vdd}
cpd pd 0 0.5p
rpd pd iin 20
ipd pd 0 dc 0 ac 1
rgain gainsrc gain_hi 1k
vgain gainsrc 0 {vdd}
vbp vbp 0 {vbp_level}
vcm vcm 0 {vcm_level}
vbn vbn 0 {vbn_level}
xcore iin tia tia inp inn gain_hi vbp vcm vdd 0 rx_core

* next stage, with its own load
xgain inp inn midp midn gain_hi vbn vdd 0 gain_stage
xdrv midp midn outp outn vbn vdd 0 sf_driver
cwinp inp 0 15f
cwinn inn 0 15f
cwmidp midp 0 10f
cwmidn midn 0 10f
cloadp outp 0 120f
cloadn outn 0 120f

.control

* trip point
op
let trip_v = v(tia)
echo "trip_v = $&trip_v"

* closed-loop transimpedance and coupling at 20 MHz
ac lin 1 20e6 20e6
let core_tz_hg = mag(v(tia))
let coupling_hg = mag(v(inp) / v(tia))
echo "core_tz_hg = $&core_tz_hg"
echo "coupling_hg = $&coupling_hg"

* transimpedance of the input stage alone, for its bandwidth
ac dec 50 20e6 1e10
wrdata core_tz.txt mag(v(tia))

* converter low-pass, inn over inp at 1 MHz and 20 MHz
ac lin 1 1e6 1e6
let lowpass = v(inn) / v(inp)
let lowpass_re = real(lowpass)
let lowpass_im = imag(lowpass)
echo "lowpass_re = $&lowpass_re"
echo "lowpass_im = $&lowpass_im"
ac lin 1 20e6 20e6
let lowpass = v(inn) / v(inp)
let feedthrough_re = real(lowpass)
let feedthrough_im = imag(lowpass)
echo "feedthrough_re = $&feedthrough_re"
echo "feedthrough_im = $&feedthrough_im"

* converter high-pass, inp over tia at 100 kHz
ac lin 1 1e5 1e5
let highpass = v(inp) / v(tia)
let highpass_re = real(highpass)
let highpass_im = imag(highpass)
echo "highpass_re = $&highpass_re"
echo "highpass_im = $&highpass_im"

* differential noise at the pair's inputs
noise v(inp,inn) ipd dec 50 1e6 1e9
setplot previous
wrdata core_noise.txt onoise_spectrum

* static transfer of the input stage
dc ipd -100u 1m 5u
wrdata core_static.txt v(tia)

* low gain
alter vgain dc = 0
ac lin 1 20e6 20e6
let core_tz_lg = mag(v(tia))
let coupling_lg = mag(v(inp) / v(tia))
echo "core_tz_lg = $&core_tz_lg"
echo "coupling_lg = $&coupling_lg"
.endc
.end

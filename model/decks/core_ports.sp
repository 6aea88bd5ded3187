Receiver core, loop held open
.include setup.inc
vdd vdd 0 {vdd}
rgain gainsrc gain_hi 1k
vgain gainsrc 0 {gain_level}
vbp vbp 0 {vbp_level}
vcm vcm 0 {vcm_level}
vbn vbn 0 {vbn_level}

* hold iin, fb and tia at the trip point
vin iin 0 dc {trip_level} ac 0
vfb fb 0 dc {trip_level} ac 0
vtia tia 0 dc {trip_level} ac 0
xcore iin fb tia inp inn gain_hi vbp vcm vdd 0 rx_core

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
* each port's admittance is the current its source pushes into the core

* drive iin
alter @vin[acmag] = 1
ac lin 1 20e6 20e6
let y = -i(vin)
let y_in_in_re = real(y)
let y_in_in_im = imag(y)
let y = -i(vtia)
let y_tia_in_re = real(y)
let y_tia_in_im = imag(y)
echo "y_in_in_re = $&y_in_in_re"
echo "y_in_in_im = $&y_in_in_im"
echo "y_tia_in_re = $&y_tia_in_re"
echo "y_tia_in_im = $&y_tia_in_im"
alter @vin[acmag] = 0

* drive tia
alter @vtia[acmag] = 1
ac lin 1 20e6 20e6
let y = -i(vtia)
let y_tia_tia_re = real(y)
let y_tia_tia_im = imag(y)
let y = -i(vin)
let y_in_tia_re = real(y)
let y_in_tia_im = imag(y)
echo "y_tia_tia_re = $&y_tia_tia_re"
echo "y_tia_tia_im = $&y_tia_tia_im"
echo "y_in_tia_re = $&y_in_tia_re"
echo "y_in_tia_im = $&y_in_tia_im"
alter @vtia[acmag] = 0

* drive fb
alter @vfb[acmag] = 1
ac lin 1 20e6 20e6
let y = -i(vfb)
let y_fb_fb_re = real(y)
let y_fb_fb_im = imag(y)
let y = -i(vin)
let y_in_fb_re = real(y)
let y_in_fb_im = imag(y)
echo "y_fb_fb_re = $&y_fb_fb_re"
echo "y_fb_fb_im = $&y_fb_fb_im"
echo "y_in_fb_re = $&y_in_fb_re"
echo "y_in_fb_im = $&y_in_fb_im"
.endc
.end

Supply rejection of the receiver channel
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
* transimpedance over the ripple band
ac dec 50 1e6 1e8
let tz = v(outp) - v(outn)
set tzplot = $curplot

* move the AC drive from the photodiode to vdd
alter ipd acmag = 0
alter vdd acmag = 1
ac dec 50 1e6 1e8
let ripple_out = v(outp) - v(outn)

* refer the ripple to the input
let psrr_in = mag(ripple_out) / mag({$tzplot}.tz)
let psrr_ua = psrr_in * 1e6
meas ac psrr_at_1mhz find psrr_ua at=1e6
meas ac psrr_at_10mhz find psrr_ua at=1e7
meas ac psrr_at_100mhz find psrr_ua at=1e8
let psrr_in_1mhz_ua_per_v = psrr_at_1mhz
let psrr_in_10mhz_ua_per_v = psrr_at_10mhz
let psrr_in_100mhz_ua_per_v = psrr_at_100mhz
let psrr_in_worst_ua_per_v = vecmax(psrr_ua)
let psrr_worst_mhz = vecmin(real(frequency) + 1e30 * (psrr_ua lt psrr_in_worst_ua_per_v)) / 1e6
echo "psrr_in_1mhz_ua_per_v = $&psrr_in_1mhz_ua_per_v"
echo "psrr_in_10mhz_ua_per_v = $&psrr_in_10mhz_ua_per_v"
echo "psrr_in_100mhz_ua_per_v = $&psrr_in_100mhz_ua_per_v"
echo "psrr_in_worst_ua_per_v = $&psrr_in_worst_ua_per_v"
echo "psrr_worst_mhz = $&psrr_worst_mhz"
set psrr_worst = $&psrr_in_worst_ua_per_v

* transimpedance at 20 MHz, from the photodiode again
alter vdd acmag = 0
alter ipd acmag = 1
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set meas_tzplot = $curplot

* output noise, 1 MHz to 1 GHz, as the noise bench
* The integrated plot is the current one after the noise run, and its number follows the AC runs.
noise v(outp,outn) ipd dec 50 1e6 1e9
.endc
.include $ROOT/benches/meas/noisediv.inc
.control
let in_rms_na = meas_in_rms * 1e9
echo "in_rms_na = $&in_rms_na"

* ripple amplitude whose input-referred amplitude at the worst frequency equals the rms noise
let ripple_equal_noise_mv = meas_in_rms / ($psrr_worst * 1e-6) * 1e3
echo "ripple_equal_noise_mv = $&ripple_equal_noise_mv"
.endc
.end

Supply rejection of the receiver channel
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control

* mid-band transimpedance, as the noise row divides by
ac lin 1 20e6 20e6
let tz = v(outp) - v(outn)
set tzplot = $curplot

* move the AC drive from the photodiode to vdd
alter ipd acmag = 0
alter vdd acmag = 1
ac dec 50 1e6 1e9
let ripple_out = v(outp) - v(outn)

* refer the ripple to the input
* Output ripple over the 20 MHz transimpedance, as the noise row refers the output noise, so a
* ripple above the band is not inflated by the channel's roll-off.
let tz_mid = mag({$tzplot}.tz)
let psrr_ua = mag(ripple_out) / tz_mid * 1e6
meas ac psrr_in_1mhz_ua_per_v find psrr_ua at=1e6
meas ac psrr_in_10mhz_ua_per_v find psrr_ua at=1e7
meas ac psrr_in_100mhz_ua_per_v find psrr_ua at=1e8
meas ac psrr_in_1ghz_ua_per_v find psrr_ua at=1e9
let psrr_in_worst_ua_per_v = vecmax(psrr_ua)
let psrr_worst_mhz = vecmin(real(frequency) + 1e30 * (psrr_ua lt psrr_in_worst_ua_per_v)) / 1e6
echo "psrr_in_worst_ua_per_v = $&psrr_in_worst_ua_per_v"
echo "psrr_worst_mhz = $&psrr_worst_mhz"
set psrr_worst = $&psrr_in_worst_ua_per_v

* supply gain of the input stage
let tia_gain = mag(v(xdut.tia))
meas ac tia_supply_1mhz find tia_gain at=1e6
meas ac tia_supply_20mhz find tia_gain at=2e7
meas ac tia_supply_100mhz find tia_gain at=1e8
meas ac tia_supply_500mhz find tia_gain at=5e8

* output noise, 1 MHz to 1 GHz, as the noise bench
* The integrated plot is the current one after the noise run, and the 20 MHz plot is named by meas_tzplot.
alter vdd acmag = 0
alter ipd acmag = 1
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set meas_tzplot = $curplot
noise v(outp,outn) ipd dec 50 1e6 1e9
.endc
.include $ROOT/benches/meas/noisediv.inc
.control
let in_rms_na = meas_in_rms * 1e9
echo "in_rms_na = $&in_rms_na"

* ripple amplitude on vdd whose input-referred amplitude at the worst frequency equals the rms noise
let ripple_equal_noise_mv = meas_in_rms / ($psrr_worst * 1e-6) * 1e3
echo "ripple_equal_noise_mv = $&ripple_equal_noise_mv"
.endc
.end

Input-referred noise of the receiver channel
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
* transimpedance at 20 MHz
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set meas_tzplot = $curplot

* output noise, 1 MHz to 1 GHz
noise v(outp,outn) ipd dec 50 1e6 1e9
.endc
.include $ROOT/benches/meas/noisediv.inc
.control
let in_rms_na = meas_in_rms * 1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end

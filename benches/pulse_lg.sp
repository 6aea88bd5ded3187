Low-gain pulse response
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1 pulse(0 500u 5n 0.5n 0.5n 3.5n 1u)
vgain gainsrc 0 0
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* low-gain transimpedance at 20 MHz
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set meas_tzplot = $curplot

* 500 uA for 4 ns at half height
tran 10p 40n 0 10p
let meas_sig = v(outp) - v(outn)
let meas_iamp = 500e-6
.endc
.include $ROOT/benches/meas/peakerror.inc
.control
echo "peak_error_pct = $&meas_peak_error_pct"
.endc
.end

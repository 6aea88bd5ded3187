Low-gain pulse waveform
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 pulse(0 500u 5n 0.5n 0.5n 3.5n 1u)
vgain gainsrc 0 0
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn
set wr_singlescale
set wr_vecnames

* 500 uA for 4 ns at half height
tran 10p 40n 0 10p
let out_v = v(outp) - v(outn)
wrdata pulse_lg.dat out_v
let peak_mv = (vecmax(out_v) - out_v[0]) * 1e3
echo "peak_mv = $&peak_mv"
.endc
.end

High-gain pulse response
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
.param iamp=20u
ipd pd 0 dc 0 pulse(0 {iamp} 5n 0.5n 0.5n 3.5n 1u)
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn xdut.tia

* 20 uA for 4 ns at half height, unless iamp is set
tran 10p 40n 0 10p
let meas_sig = v(outp) - v(outn)
.endc
.include $ROOT/benches/meas/halfwidth.inc
.control
let width_ns = meas_width * 1e9
let peak_mv = meas_peak * 1e3
echo "width_ns = $&width_ns"
echo "peak_mv = $&peak_mv"

* measure the output's ringing against its level at 9 ns, where the input's flat top ends
let meas_tlevel = 9e-9
.endc
.include $ROOT/benches/meas/overshoot.inc
.control
let undershoot_mv = meas_undershoot * 1e3
echo "overshoot_pct = $&meas_overshoot_pct"
echo "undershoot_mv = $&undershoot_mv"

* measure the input stage's ringing
let meas_sig = v(xdut.tia)
.endc
.include $ROOT/benches/meas/overshoot.inc
.control
echo "tia_overshoot_pct = $&meas_overshoot_pct"
.endc
.end

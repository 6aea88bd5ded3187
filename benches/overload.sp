Overload recovery in high gain
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
* 1 mA for 4 ns at half height, falling edge centred at 9.25 ns
ipd pd 0 dc 0 pulse(0 1m 5n 0.5n 0.5n 3.5n 100u)
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn xdut.tia xdut.inp xdut.inn

* recovery band around the idle level, and the falling edge it is timed from
let band = 5e-3
let t_fall = 9.25e-9

* run well past the converter's recovery
tran 10p 4u 0 1n
let out = v(outp) - v(outn)
let out_idle = out[0]
let tia_idle = v(xdut.tia)[0]

* peak and undershoot of the output, and largest swing of tia
let peak_mv = (vecmax(out) - out_idle) * 1e3
let undershoot_mv = (out_idle - vecmin(out)) * 1e3
let tia_excursion_mv = vecmax(abs(v(xdut.tia) - tia_idle)) * 1e3
echo "peak_mv = $&peak_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "tia_excursion_mv = $&tia_excursion_mv"

* read the converter and the output at 300 ns, in the slow tail
let converter = v(xdut.inp) - v(xdut.inn)
let converter_idle = converter[0]
meas tran converter_300ns find converter at=300e-9
meas tran output_300ns find out at=300e-9
let converter_300ns_mv = (converter_300ns - converter_idle) * 1e3
let output_300ns_mv = (output_300ns - out_idle) * 1e3
echo "converter_300ns_mv = $&converter_300ns_mv"
echo "output_300ns_mv = $&output_300ns_mv"

* time the last entry into the band after the falling edge
let excess = abs(out - out_idle) - band
let last = length(time) - 1
let late_outside = length(time) * mean((time ge t_fall) * (excess gt 0))
if excess[last] > 0
  echo "Error: overload: the output is still outside the band at the end of the run"
else
  if late_outside < 1
    echo "Error: overload: the output never left the band after the falling edge"
  else
    meas tran recovery_entry when excess=0 cross=last
    let recovery_ns = (recovery_entry - t_fall) * 1e9
    let band_mv = band * 1e3
    echo "band_mv = $&band_mv"
    echo "recovery_ns = $&recovery_ns"
  end
end
.endc
.end

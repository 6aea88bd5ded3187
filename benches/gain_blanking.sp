Gain pin toggled while idle
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0

* gain_hi falls at 200 ns and rises at 1.2 us, with 0.5 ns edges, through the fixture's 1 kOhm
vgain gainsrc 0 dc {vdd} pulse({vdd} 0 200n 0.5n 0.5n 1u 10u)
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* run both toggles and a microsecond after each
tran 10p 2.2u 0 20p
let out = v(outp) - v(outn)
let last = length(time) - 1

* band, edge midpoints and the idle level of each mode
* Each mode's idle level is read at the end of its own window, just before the next edge or the end of the run.
let band = 10e-3
let t_low = 200.25e-9
let t_high = 1200.75e-9
meas tran idle_low find out at=1200e-9
let idle_high = out[last]
let idle_low_mv = idle_low * 1e3
let idle_high_mv = idle_high * 1e3
echo "band_mv = 10"
echo "idle_low_mv = $&idle_low_mv"
echo "idle_high_mv = $&idle_high_mv"

* take the largest excursion from the new mode's idle level after each edge, with its sign
let deviation_low = (out - idle_low) * (time ge t_low) * (time lt t_high)
let deviation_high = (out - idle_high) * (time ge t_high)
let to_low_mv = vecmax(deviation_low) * 1e3
if -vecmin(deviation_low) > vecmax(deviation_low)
  let to_low_mv = vecmin(deviation_low) * 1e3
end
let to_high_mv = vecmax(deviation_high) * 1e3
if -vecmin(deviation_high) > vecmax(deviation_high)
  let to_high_mv = vecmin(deviation_high) * 1e3
end
echo "to_low_excursion_mv = $&to_low_mv"
echo "to_high_excursion_mv = $&to_high_mv"

* time the last exit from the band after each edge
* An output still outside the band in the last 200 ns before the next edge, or the end, has not settled.
let excess_low = abs(deviation_low) - band
let excess_high = abs(deviation_high) - band
let late_low = length(time) * mean((time ge 1000e-9) * (time lt t_high) * (excess_low gt 0))
let late_high = length(time) * mean((time ge 2000e-9) * (excess_high gt 0))
if late_low > 0 or late_high > 0
  echo "Error: gain_blanking: the output is still outside the band 200 ns before the end of a window"
else
  let to_low_ns = 0
  if vecmax(excess_low) > 0
    meas tran low_entry when excess_low=0 cross=last from=200e-9 to=1200e-9
    let to_low_ns = (low_entry - t_low) * 1e9
  end
  let to_high_ns = 0
  if vecmax(excess_high) > 0
    meas tran high_entry when excess_high=0 cross=last from=1200e-9 to=2200e-9
    let to_high_ns = (high_entry - t_high) * 1e9
  end
  echo "to_low_settle_ns = $&to_low_ns"
  echo "to_high_settle_ns = $&to_high_ns"
end
.endc
.end

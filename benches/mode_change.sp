Gain pin toggled while idle
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0

* gain_hi falls at 0.5 us and rises at 3.5 us, with 0.5 ns edges, through the fixture's 1 kOhm
vgain gainsrc 0 dc {vdd} pulse({vdd} 0 0.5u 0.5n 0.5n 3u 20u)
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* settle 3 us in each mode
tran 0.1n 6.5u 0 0.5n
let out = v(outp) - v(outn)
let last = length(time) - 1

* edge midpoints, and each mode's level at the end of its window
let t_low = 0.50025e-6
let t_high = 3.50075e-6
meas tran level_low find out at=3.5e-6
let level_high = out[last]
let level_low_mv = level_low * 1e3
let level_high_mv = level_high * 1e3
echo "level_low_mv = $&level_low_mv"
echo "level_high_mv = $&level_high_mv"

* insist that the channel sat idle before the first edge
* A failed operating point turns into a transient one, and a channel still settling at the first
* edge would make the figures meaningless, so level_high is dropped and every figure that uses it fails.
meas tran level_start find out at=0.45e-6
let start_offset_mv = abs(level_start - level_high) * 1e3
echo "start_offset_mv = $&start_offset_mv"
if start_offset_mv > 2
  echo "Error: mode_change: before the first edge the output lies more than 2 mV from high gain's level at the end"
  unlet level_high
end

* largest excursion from the new mode's level after each edge, with its sign
let deviation = (out - level_low) * (time ge t_low) * (time lt t_high)
let to_low_glitch_mv = vecmax(deviation) * 1e3
if -vecmin(deviation) > vecmax(deviation)
  let to_low_glitch_mv = vecmin(deviation) * 1e3
end
let deviation = (out - level_high) * (time ge t_high)
let to_high_glitch_mv = vecmax(deviation) * 1e3
if -vecmin(deviation) > vecmax(deviation)
  let to_high_glitch_mv = vecmin(deviation) * 1e3
end
echo "to_low_glitch_mv = $&to_low_glitch_mv"
echo "to_high_glitch_mv = $&to_high_glitch_mv"

* settle into 10 mV and 2 mV after the fall
let meas_sig = out
let meas_t0 = t_low
let meas_t1 = 3.499e-6
let meas_final = level_low
let meas_band = 10e-3
.endc
.include $ROOT/benches/meas/band.inc
.control
let to_low_10mv_ns = meas_settle * 1e9
let meas_band = 2e-3
.endc
.include $ROOT/benches/meas/band.inc
.control
let to_low_2mv_us = meas_settle * 1e6

* and after the rise
let meas_t0 = t_high
let meas_t1 = 6.499e-6
let meas_final = level_high
let meas_band = 10e-3
.endc
.include $ROOT/benches/meas/band.inc
.control
let to_high_10mv_ns = meas_settle * 1e9
let meas_band = 2e-3
.endc
.include $ROOT/benches/meas/band.inc
.control
let to_high_2mv_us = meas_settle * 1e6
echo "to_low_10mv_ns = $&to_low_10mv_ns"
echo "to_low_2mv_us = $&to_low_2mv_us"
echo "to_high_10mv_ns = $&to_high_10mv_ns"
echo "to_high_2mv_us = $&to_high_2mv_us"

* worst of both edges, for the rows
let settle_10mv_ns = max(to_low_10mv_ns, to_high_10mv_ns)
let settle_2mv_us = max(to_low_2mv_us, to_high_2mv_us)
echo "settle_10mv_ns = $&settle_10mv_ns"
echo "settle_2mv_us = $&settle_2mv_us"
.endc
.end

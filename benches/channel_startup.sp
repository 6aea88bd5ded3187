Start-up of the channel after fast and slow supply ramps
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0
xdut iin outp outn gain_hi ramp 0 rx_channel

* ramp the channel's supply from 0 V, over 1 us and then over 10 us
* The fixture's fixed vdd source drives nothing and gives the full supply to the measurement. The gain pin follows the ramp through its 1 kOhm.
.param ramp_time=1u
vramp ramp 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
vgain gainsrc ramp 0

.control
save outp outn vdd

* run the 1 us ramp with no light
* The step limit of 100 ns moves each settling time by up to 0.03 us from a 10 ns limit at tt and ss_hot.
let ramp_time = 1e-6
tran 100n 21u 0 100n

* count from 1.62 V, into 5 mV of the end of the run
* The window closes 5 us before the end, so an output still drifting there fails.
let last = length(time) - 1
let common = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)
let meas_t0 = ramp_time * 1.62 / v(vdd)[last]
let meas_t1 = ramp_time + 15e-6
let meas_band = 5e-3
let meas_sig = common
let meas_final = common[last]
.endc
.include $ROOT/benches/meas/band.inc
.control
let ramp_1us_cm_us = meas_settle * 1e6
let meas_sig = differential
let meas_final = differential[last]
.endc
.include $ROOT/benches/meas/band.inc
.control
let ramp_1us_diff_us = meas_settle * 1e6
echo "ramp_1us_cm_us = $&ramp_1us_cm_us"
echo "ramp_1us_diff_us = $&ramp_1us_diff_us"

* keep the times, because the next run opens a new plot
set ramp_1us_cm = $&ramp_1us_cm_us
set ramp_1us_diff = $&ramp_1us_diff_us

* run the 10 us ramp with no light
alterparam ramp_time = 10u
reset
let ramp_time = 10e-6
tran 100n 30u 0 100n

* count as above
let last = length(time) - 1
let common = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)
let meas_t0 = ramp_time * 1.62 / v(vdd)[last]
let meas_t1 = ramp_time + 15e-6
let meas_band = 5e-3
let meas_sig = common
let meas_final = common[last]
.endc
.include $ROOT/benches/meas/band.inc
.control
let ramp_10us_cm_us = meas_settle * 1e6
let meas_sig = differential
let meas_final = differential[last]
.endc
.include $ROOT/benches/meas/band.inc
.control
let ramp_10us_diff_us = meas_settle * 1e6
echo "ramp_10us_cm_us = $&ramp_10us_cm_us"
echo "ramp_10us_diff_us = $&ramp_10us_diff_us"
set ramp_10us_cm = $&ramp_10us_cm_us
set ramp_10us_diff = $&ramp_10us_diff_us

* take the worst of both signals and both ramps
* A time that band could not measure leaves its variable unset, and then no worst is printed.
if $?ramp_1us_cm and $?ramp_1us_diff and $?ramp_10us_cm and $?ramp_10us_diff
  compose settle_times values $ramp_1us_cm $ramp_1us_diff $ramp_10us_cm $ramp_10us_diff
  let startup_us = vecmax(settle_times)
  echo "startup_us = $&startup_us"
else
  echo "Error: channel_startup: a settling time is missing, so there is no start-up time"
end
.endc
.end

Start-up of the whole channel after a supply ramp
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0
xdut iin outp outn gain_hi ramp 0 rx_channel

* ramp the channel's supply from 0 V over 10 us
* The fixture's fixed vdd source is left driving nothing, and the gain pin follows the ramp through its 1 kOhm.
vramp ramp 0 dc {vdd} pwl(0 0 10u {vdd})
vgain gainsrc ramp 0

.control
save outp outn

* ramp, then settle with no light
tran 10n 60u 0 10n
let common = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)

* settle band and the end of the ramp
let band = 5e-3
let t_ramp = 10e-6
let t_late = 45e-6
let last = length(time) - 1
let out_cm_v = common[last]
echo "band_mv = 5"
echo "out_cm_v = $&out_cm_v"

* time the last exit from the band after the ramp, for each signal
* A signal still outside the band in the last quarter of the run has not settled, so no time is printed.
let cm_excess = abs(common - out_cm_v) - band
let diff_excess = abs(differential - differential[last]) - band
let cm_outside = length(time) * mean((time ge t_ramp) * (cm_excess gt 0))
let diff_outside = length(time) * mean((time ge t_ramp) * (diff_excess gt 0))
let cm_late = length(time) * mean((time ge t_late) * (cm_excess gt 0))
let diff_late = length(time) * mean((time ge t_late) * (diff_excess gt 0))
if cm_late > 0 or diff_late > 0
  echo "Error: channel_startup: the output is still outside the band after 45 us"
else
  let cm_settle_us = 0
  if cm_outside > 0
    meas tran cm_entry when cm_excess=0 cross=last
    let cm_settle_us = (cm_entry - t_ramp) * 1e6
  end
  let diff_settle_us = 0
  if diff_outside > 0
    meas tran diff_entry when diff_excess=0 cross=last
    let diff_settle_us = (diff_entry - t_ramp) * 1e6
  end
  let startup_us = cm_settle_us
  if diff_settle_us > cm_settle_us
    let startup_us = diff_settle_us
  end
  echo "cm_settle_us = $&cm_settle_us"
  echo "diff_settle_us = $&diff_settle_us"
  echo "startup_us = $&startup_us"
end
.endc
.end

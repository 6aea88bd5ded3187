* Settling time
* reads meas_sig (transient plot) and meas_t0 (s), leaves meas_settle (s after meas_t0)
.control
* clear old results, which a failed meas would keep
unlet meas_settle settle_final settle_excess settle_late settle_outside settle_entry

* measure the excess over a 2% band around the last point
let settle_final = meas_sig[length(meas_sig) - 1]
let settle_excess = abs(meas_sig - settle_final) - 0.02 * abs(settle_final)

* count the points from meas_t0 on, and those outside the band
let settle_late = length(time) * mean(time ge meas_t0)
let settle_outside = length(time) * mean((time ge meas_t0) * (settle_excess gt 0))

* find the last entry into the band
if settle_late < 1
  echo "Error: settle has no point of meas_sig after meas_t0"
else
  if settle_outside > 0
    meas tran settle_entry when settle_excess=0 cross=last
    let meas_settle = settle_entry - meas_t0
  else
    let meas_settle = 0 * settle_outside
  end
end
.endc

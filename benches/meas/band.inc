* Settling into a fixed band inside a window
* reads meas_sig (transient plot), meas_t0 and meas_t1 (s, the window), meas_final (V) and
* meas_band (V); leaves meas_settle (s after meas_t0), the last entry into meas_final +- meas_band
.control
* clear old results, which a failed meas would keep
unlet meas_settle band_excess band_points band_outside band_last band_entry

let band_excess = abs(meas_sig - meas_final) - meas_band
let band_points = length(time) * mean((time ge meas_t0) * (time le meas_t1))
let band_outside = length(time) * mean((time ge meas_t0) * (time le meas_t1) * (band_excess gt 0))

* the window must hold points and end inside the band
if band_points < 2
  echo "Error: band has fewer than two points of meas_sig between meas_t0 and meas_t1"
else
  meas tran band_last find band_excess at=meas_t1
  if band_last > 0
    echo "Error: band: meas_sig is still outside the band at meas_t1"
  else
    if band_outside > 0
      meas tran band_entry when band_excess=0 fall=last from=meas_t0 to=meas_t1
      let meas_settle = band_entry - meas_t0
    else
      let meas_settle = 0 * band_outside
    end
  end
end
.endc

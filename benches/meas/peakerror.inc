* Peak error against transimpedance
* reads meas_sig (V, transient plot), meas_iamp (A), and meas_tz (ohm) in the plot named by meas_tzplot, leaves meas_peak_error_pct
.control
* clear old results, which a failed meas would keep
unlet meas_peak_error_pct peakerror_peak peakerror_expected

* take the peak above the first point
let peakerror_peak = vecmax(meas_sig) - meas_sig[0]

* meas_tz stays in its AC plot, named there by set meas_tzplot = $curplot, and is read once
let peakerror_expected = mag({$meas_tzplot}.meas_tz) * meas_iamp
unset meas_tzplot

* refuse a product that is not positive
if peakerror_expected > 0
  let meas_peak_error_pct = 100 * (peakerror_peak / peakerror_expected - 1)
else
  echo "Error: peakerror needs meas_tz and a positive meas_iamp"
end
.endc

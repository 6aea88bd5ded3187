* Input-referred noise
* reads onoise_total (noise plot), and meas_tz (ohm) in the plot named by meas_tzplot, leaves meas_in_rms (A)
.control
* clear old results, which a failed meas would keep
unlet meas_in_rms noisediv_tz

* meas_tz stays in its AC plot, named there by set meas_tzplot = $curplot, and is read once
let noisediv_tz = mag({$meas_tzplot}.meas_tz)
unset meas_tzplot

* ngspice gives onoise_total in V rms, and in V^2 only when sqrnoise is set
if noisediv_tz > 0
  if $?sqrnoise
    let meas_in_rms = sqrt(onoise_total) / noisediv_tz
  else
    let meas_in_rms = onoise_total / noisediv_tz
  end
else
  echo "Error: noisediv needs a nonzero meas_tz"
end
.endc

Low-gain input range
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1 pulse(0 500u 5n 0.5n 0.5n 3.5n 1u)
vgain gainsrc 0 0
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* low-gain transimpedance at 20 MHz
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set tz_plot = $curplot
let tz_ohm = mag(meas_tz)
set tz_ohm = $&tz_ohm

* start the table
echo "# current_a peak_v ideal_v peak_error_pct" > lg_range.dat
set reached = 0
set previous_current = 0
set previous_error = 0

* step 4 ns pulses from 50 uA to 5 mA
* The loop runs across the include below, because ngspice joins every control section of a deck into one script.
foreach current 50e-6 100e-6 200e-6 300e-6 400e-6 500e-6 600e-6 700e-6 800e-6 900e-6 1e-3 1.2e-3 1.4e-3 1.6e-3 1.8e-3 2e-3 2.5e-3 3e-3 3.5e-3 4e-3 5e-3
  alter @ipd[pulse] = [ 0 $current 5n 0.5n 0.5n 3.5n 1u ]
  tran 10p 40n 0 10p
  let meas_sig = v(outp) - v(outn)
  let meas_iamp = $current
  set meas_tzplot = $tz_plot
.endc
.include $ROOT/benches/meas/peakerror.inc
.control
  let peak_v = vecmax(meas_sig) - meas_sig[0]
  let ideal_v = $tz_ohm * $current
  echo "$current $&peak_v $&ideal_v $&meas_peak_error_pct" >> lg_range.dat

  * keep the error at 500 uA, the low-gain pulse row's current
  if abs($current - 500e-6) < 1e-12
    set error_500ua = $&meas_peak_error_pct
  end

  * interpolate the first step outside 15 % against the one before, on the bound it crossed
  if $reached = 0
    if abs(meas_peak_error_pct) gt 15
      set reached = 1
      if $previous_current > 0
        let bound = 15
        if meas_peak_error_pct lt 0
          let bound = -15
        end
        let lg_range_ua = 1e6 * ($previous_current + ($current - $previous_current) * (bound - ($previous_error)) / (meas_peak_error_pct - ($previous_error)))
        set lg_range_ua = $&lg_range_ua
      end
    end
  end
  set previous_current = $current
  set previous_error = $&meas_peak_error_pct
end

* print the figures, or an error where the 15 % bound was not bracketed
echo "peak_error_500ua_pct = $error_500ua"
if $?lg_range_ua
  echo "lg_range_ua = $lg_range_ua"
else
  if $reached = 1
    echo "Error: lg_range: the first step is already outside 15 %, so no current is interpolated"
  else
    echo "Error: lg_range: the peak stays within 15 % up to the last step"
  end
end
.endc
.end

High-gain linearity
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1 pulse(0 20u 5n 0.5n 0.5n 3.5n 1u)
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* high-gain transimpedance at 20 MHz
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set tz_plot = $curplot
let tz_ohm = mag(meas_tz)
set tz_ohm = $&tz_ohm

* start the table
echo "# current_a peak_v ideal_v peak_error_pct" > linearity.dat
set reached = 0
set previous_current = 0
set previous_error = 0

* step 4 ns pulses from 1 uA to 2 mA
* The loop runs across the include below, because ngspice joins every control section of a deck into one script.
foreach current 1e-6 2e-6 5e-6 10e-6 15e-6 20e-6 25e-6 30e-6 35e-6 40e-6 45e-6 50e-6 55e-6 60e-6 70e-6 80e-6 90e-6 100e-6 110e-6 120e-6 140e-6 160e-6 180e-6 200e-6 250e-6 300e-6 400e-6 500e-6 700e-6 1e-3 1.5e-3 2e-3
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
  echo "$current $&peak_v $&ideal_v $&meas_peak_error_pct" >> linearity.dat

  * keep the error at 20 uA
  if abs($current - 20e-6) < 1e-12
    set error_20ua = $&meas_peak_error_pct
  end

  * interpolate the first step to -10 % against the one before
  if $reached = 0
    if meas_peak_error_pct le -10
      set reached = 1
      if $previous_current > 0
        let current_10pct_ua = 1e6 * ($previous_current + ($current - $previous_current) * (-10 - ($previous_error)) / (meas_peak_error_pct - ($previous_error)))
        set current_10pct_ua = $&current_10pct_ua
      end
    end
  end
  set previous_current = $current
  set previous_error = $&meas_peak_error_pct
end

* print the figures, or an error where the -10 % point was not bracketed
echo "peak_error_20ua_pct = $error_20ua"
if $?current_10pct_ua
  echo "current_10pct_ua = $current_10pct_ua"
else
  if $reached = 1
    echo "Error: linearity reached -10 % peak error at the first step, so no current is interpolated"
  else
    echo "Error: linearity never reached -10 % peak error up to the last step"
  end
end
.endc
.end

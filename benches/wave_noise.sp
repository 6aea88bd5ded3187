Input-referred noise density
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
set wr_singlescale
set wr_vecnames

* transimpedance on the noise grid
ac dec 50 1e6 1e9
let tz_ohm = mag(v(outp) - v(outn))
wrdata noise_tz.dat tz_ohm

* transimpedance at 20 MHz
ac lin 1 20e6 20e6
let meas_tz = v(outp) - v(outn)
set meas_tzplot = $curplot

* output noise density, 1 MHz to 1 GHz
* The density is written in V/sqrt(Hz) whether or not sqrnoise is set.
* The spectrum is the plot before the integrated one, whose number follows the earlier runs.
noise v(outp,outn) ipd dec 50 1e6 1e9
set noise_total_plot = $curplot
setplot previous
if $?sqrnoise
  let onoise_density = sqrt(onoise_spectrum)
else
  let onoise_density = onoise_spectrum
end
wrdata noise_out.dat onoise_density

* integrate as the noise bench does
setplot $noise_total_plot
.endc
.include $ROOT/benches/meas/noisediv.inc
.control
let in_rms_na = meas_in_rms * 1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end

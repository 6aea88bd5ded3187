* Input noise of 2.5 kOhm with a 300 MHz pole, in squared units
iin 0 out dc 0 ac 1
rt out 0 2.5k
* 300 MHz with 2.5k
ct out 0 212.2065908f

.control
ac lin 1 20e6 20e6
let meas_tz = mag(v(out))
set meas_tzplot = $curplot

set sqrnoise
noise v(out) iin dec 50 1e6 1e9
.endc

.include $ROOT/benches/meas/noisediv.inc

.control
echo "in_rms = $&meas_in_rms"
.endc
.end

* Peak error measured twice, with the transimpedance carried once
iin 0 out dc 0 ac 1
rt out 0 2k
vsig sig 0 pwl(0 0.05 10n 0.05 12n 1.15 14n 1.15 18n 0.05 40n 0.05)
rsig sig 0 1k

.control
ac lin 1 20e6 20e6
let meas_tz = mag(v(out))
set meas_tzplot = $curplot

tran 0.05n 40n
let meas_sig = v(sig)
let meas_iamp = 500e-6
.endc

.include $ROOT/benches/meas/peakerror.inc

.include $ROOT/benches/meas/peakerror.inc

.control
echo "peak_error_pct = $&meas_peak_error_pct"
.endc
.end

* Peak error with no transimpedance carried
vsig sig 0 pwl(0 0.05 10n 0.05 12n 1.15 14n 1.15 18n 0.05 40n 0.05)
rsig sig 0 1k

.control
tran 0.05n 40n
let meas_sig = v(sig)
let meas_iamp = 500e-6
.endc

.include $ROOT/benches/meas/peakerror.inc

.control
echo "peak_error_pct = $&meas_peak_error_pct"
.endc
.end

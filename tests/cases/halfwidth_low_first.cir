* Half width with the lower pulse first
vsig sig 0 pwl(0 0 10n 0 11n 0.8 20n 0.8 21n 0 30n 0 31n 1.0 35n 1.0 36n 0 60n 0)
rsig sig 0 1k

.control
tran 0.05n 60n
let meas_sig = v(sig)
.endc

.include $ROOT/benches/meas/halfwidth.inc

.control
echo "peak = $&meas_peak"
echo "width = $&meas_width"
.endc
.end

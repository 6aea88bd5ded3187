* Half width of a step that never falls
vsig sig 0 pwl(0 0 10n 0 11n 1.0 40n 1.0)
rsig sig 0 1k

.control
tran 0.05n 40n
let meas_sig = v(sig)
.endc

.include $ROOT/benches/meas/halfwidth.inc

.control
echo "width = $&meas_width"
.endc
.end

* Half width of a good pulse, then of a step that never falls
vpulse pulse 0 pwl(0 0.2 10n 0.2 12n 1.0 16n 1.0 20n 0.2 40n 0.2)
vstep step 0 pwl(0 0 10n 0 11n 1.0 40n 1.0)
rpulse pulse 0 1k
rstep step 0 1k

.control
tran 0.05n 40n
let meas_sig = v(pulse)
.endc

.include $ROOT/benches/meas/halfwidth.inc

.control
let meas_sig = v(step)
.endc

.include $ROOT/benches/meas/halfwidth.inc

.control
echo "width = $&meas_width"
.endc
.end

* Half width with no signal named
vsig sig 0 pwl(0 0.2 10n 0.2 12n 1.0 16n 1.0 20n 0.2 40n 0.2)
rsig sig 0 1k

.control
tran 0.05n 40n
.endc

.include $ROOT/benches/meas/halfwidth.inc

.control
echo "peak = $&meas_peak"
echo "width = $&meas_width"
.endc
.end

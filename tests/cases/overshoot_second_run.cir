* Overshoot of a good pulse, then of one that falls below its baseline
vrise rise 0 pwl(0 0.1 10n 0.1 11n 1.4 12n 1.1 20n 1.1 21n 0.1 22n -0.2 23n 0.1 40n 0.1)
vfall fall 0 pwl(0 1.1 10n 1.1 11n -0.2 12n 0.1 20n 0.1 21n 1.1 22n 1.4 23n 1.1 40n 1.1)
rrise rise 0 1k
rfall fall 0 1k

.control
tran 0.05n 40n
let meas_sig = v(rise)
let meas_tlevel = 20e-9
.endc

.include $ROOT/benches/meas/overshoot.inc

.control
let meas_sig = v(fall)
.endc

.include $ROOT/benches/meas/overshoot.inc

.control
echo "overshoot_pct = $&meas_overshoot_pct"
echo "undershoot = $&meas_undershoot"
.endc
.end

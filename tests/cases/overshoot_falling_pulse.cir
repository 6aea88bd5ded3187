* Overshoot of a pulse that falls below its baseline
vsig sig 0 pwl(0 1.1 10n 1.1 11n -0.2 12n 0.1 20n 0.1 21n 1.1 22n 1.4 23n 1.1 40n 1.1)
rsig sig 0 1k

.control
tran 0.05n 40n
let meas_sig = v(sig)
let meas_tlevel = 20e-9
.endc

.include $ROOT/benches/meas/overshoot.inc

.control
echo "overshoot_pct = $&meas_overshoot_pct"
echo "undershoot = $&meas_undershoot"
.endc
.end

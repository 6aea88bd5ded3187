* Overshoot with the higher peak and the deeper dip first
vsig sig 0 pwl(0 0.1 10n 0.1 11n 1.4 12n 1.1 13n 1.2 14n 1.1 20n 1.1 21n 0.1 22n -0.2 23n 0.1 24n 0 25n 0.1 40n 0.1)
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

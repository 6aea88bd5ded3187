* Overshoot with the lower peak and the shallower dip first, after a dip before the pulse
vsig sig 0 pwl(0 0.1 4n 0.1 5n -0.4 6n 0.1 10n 0.1 11n 1.2 12n 1.1 13n 1.4 14n 1.1 20n 1.1 21n 0.1 22n 0 23n 0.1 24n -0.2 25n 0.1 40n 0.1)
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

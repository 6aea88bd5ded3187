* Pulse through a single RC
vin in 0 pwl(0 0.2 5n 0.2 5.5n 1.2 25n 1.2 25.5n 0.2 60n 0.2)
* 1 ns time constant
rt in out 1k
ct out 0 1p

.control
tran 0.05n 60n
let meas_sig = v(out)
let meas_tlevel = 25e-9
.endc

.include $ROOT/benches/meas/overshoot.inc

.control
echo "overshoot_pct = $&meas_overshoot_pct"
echo "undershoot = $&meas_undershoot"
.endc
.end

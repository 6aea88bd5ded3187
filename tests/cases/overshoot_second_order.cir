* Pulse through a second-order low-pass with Q of 1
vin in 0 pwl(0 0.2 5n 0.2 5.01n 1.2 25n 1.2 25.01n 0.2 60n 0.2)

* two integrators of 1 mS into 159 fF, 1 GHz
gin 0 band in 0 1m
gback band 0 low 0 1m
rdamp band 0 1k
cband band 0 159.1549431f
gforward 0 low band 0 1m
clow low 0 159.1549431f
* DC path only
rlow low 0 1g

.control
tran 5p 60n 0 5p
let meas_sig = v(low)
let meas_tlevel = 25e-9
.endc

.include $ROOT/benches/meas/overshoot.inc

.control
echo "overshoot_pct = $&meas_overshoot_pct"
echo "undershoot = $&meas_undershoot"
.endc
.end

* Settling after a large then a small excursion
vsig sig 0 pwl(0 1 2u 1 2.5u 1.2 3u 1 6u 1 6.5u 1.03 7u 1 10u 1)
rsig sig 0 1k

.control
tran 2n 10u
let meas_sig = v(sig)
let meas_t0 = 1e-6
.endc

.include $ROOT/benches/meas/settle.inc

.control
echo "settle = $&meas_settle"
.endc
.end

* RC step still outside the band at the window's end
vstep step 0 pwl(0 0 1u 0 1.001u 1 20u 1)
* 10 us time constant
rt step out 10k
ct out 0 1n

.control
tran 20n 20u
let meas_sig = v(out)
let meas_t0 = 1e-6
let meas_t1 = 19e-6
let meas_final = 1
let meas_band = 10e-3
.endc

.include $ROOT/benches/meas/band.inc

.control
echo "settle = $&meas_settle"
.endc
.end

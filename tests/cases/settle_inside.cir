* RC step already settled at the start
vstep step 0 pwl(0 0 1u 0 1.001u 1 20u 1)
* 1 us time constant
rt step out 1k
ct out 0 1n

.control
tran 2n 20u
let meas_sig = v(out)
let meas_t0 = 10e-6
.endc

.include $ROOT/benches/meas/settle.inc

.control
echo "settle = $&meas_settle"
.endc
.end

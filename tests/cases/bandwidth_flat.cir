* Flat transimpedance with no edge
iin 0 out dc 0 ac 1
rt out 0 1k

.control
ac dec 100 100k 10g
let meas_tz = v(out)
let meas_fref = 20e6
.endc

.include $ROOT/benches/meas/bandwidth.inc

.control
echo "bw = $&meas_bw"
.endc
.end

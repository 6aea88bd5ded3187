* One-pole transimpedance with no reference frequency
iin 0 out dc 0 ac 1
rt out 0 1k
ct out 0 1.591549431p

.control
ac dec 100 100k 10g
let meas_tz = v(out)
.endc

.include $ROOT/benches/meas/bandwidth.inc

.control
echo "tz_db = $&meas_tz_db"
echo "bw = $&meas_bw"
echo "peaking_db = $&meas_peaking_db"
.endc
.end

* Two-pole transimpedance
iin 0 first dc 0 ac 1
rfirst first 0 1k
* 100 MHz pole
cfirst first 0 1.591549431p

ebuffer buffered 0 first 0 1
rsecond buffered out 1k
* 300 MHz pole
csecond out 0 0.5305164770p

.control
ac dec 100 100k 10g
let meas_tz = v(out)
let meas_fref = 20e6
.endc

.include $ROOT/benches/meas/bandwidth.inc

.control
echo "tz_db = $&meas_tz_db"
echo "bw = $&meas_bw"
echo "peaking_db = $&meas_peaking_db"
.endc
.end

* Second-order low-pass with Q of 2
vin in 0 dc 0 ac 1

* two integrators of 1 mS into 1.59 pF, 100 MHz
gin 0 band in 0 1m
gback band 0 low 0 1m
rdamp band 0 2k
cband band 0 1.591549431p
gforward 0 low band 0 1m
clow low 0 1.591549431p
* DC path only
rlow low 0 1g

.control
ac dec 100 100k 10g
let meas_tz = v(low)
let meas_fref = 1e6
.endc

.include $ROOT/benches/meas/bandwidth.inc

.control
echo "tz_db = $&meas_tz_db"
echo "bw = $&meas_bw"
echo "peaking_db = $&meas_peaking_db"
.endc
.end

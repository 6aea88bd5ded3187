* Two bumps with the higher one last
vin in 0 dc 0 ac 1

* band-pass of Q 5 at 10 MHz
gin10 0 band10 in 0 0.1m
gback10 band10 0 low10 0 1m
rdamp10 band10 0 5k
cband10 band10 0 15.91549431p
gforward10 0 low10 band10 0 1m
clow10 low10 0 15.91549431p
rlow10 low10 0 1g

* band-pass of Q 5 at 100 MHz
gin100 0 band100 in 0 0.2m
gback100 band100 0 low100 0 1m
rdamp100 band100 0 5k
cband100 band100 0 1.591549431p
gforward100 0 low100 band100 0 1m
clow100 low100 0 1.591549431p
rlow100 low100 0 1g

* input plus both bumps, then a 3 GHz pole
eflat flat 0 in 0 1
ebump10 sum10 flat band10 0 1
ebump100 sum sum10 band100 0 1
rpole sum out 1k
cpole out 0 53.05164770f

.control
ac dec 100 100k 100g
let meas_tz = v(out)
let meas_fref = 1e6
.endc

.include $ROOT/benches/meas/bandwidth.inc

.control
echo "tz_db = $&meas_tz_db"
echo "bw = $&meas_bw"
echo "peaking_db = $&meas_peaking_db"
.endc
.end

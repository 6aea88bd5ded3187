* Input noise with no transimpedance carried
iin 0 out dc 0 ac 1
rt out 0 2.5k
ct out 0 212.2065908f

.control
noise v(out) iin dec 50 1e6 1e9
.endc

.include $ROOT/benches/meas/noisediv.inc

.control
echo "in_rms = $&meas_in_rms"
.endc
.end

* Transimpedance, bandwidth and peaking
* reads meas_tz (complex) and meas_fref (Hz) in the AC plot, leaves meas_tz_db, meas_bw (Hz) and meas_peaking_db
.control
* clear old results, which a failed meas would keep
unlet meas_tz_db meas_bw meas_peaking_db bandwidth_db bandwidth_ref bandwidth_edge bandwidth_top bandwidth_rise

* read the level at meas_fref
let bandwidth_db = db(meas_tz)
meas ac bandwidth_ref find bandwidth_db at=$&meas_fref
let meas_tz_db = bandwidth_ref

* find the first fall 3 dB below
let bandwidth_edge = bandwidth_ref - 3
meas ac meas_bw when bandwidth_db=$&bandwidth_edge fall=1 from=$&meas_fref

* take the highest level above, floored at zero
meas ac bandwidth_top max bandwidth_db from=$&meas_fref
let bandwidth_rise = bandwidth_top - bandwidth_ref
let meas_peaking_db = (bandwidth_rise + abs(bandwidth_rise)) / 2
.endc

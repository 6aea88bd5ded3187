AC response of the receiver channel
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save vdd outp outn xdut.inp xdut.inn xdut.midp xdut.midn

* keep the supply for the gain pin
op
let supply = v(vdd)
set supply = $&supply

* sweep high gain
* The sweep runs to 10 GHz so that the low-gain -3 dB point, near 2 GHz at ff_cold, is always inside it.
ac dec 50 1e5 1e10
let meas_tz = v(outp) - v(outn)
let meas_fref = 20e6
.endc
.include $ROOT/benches/meas/bandwidth.inc
.control
let bw_hg_mhz = meas_bw / 1e6
echo "tz_hg_dbohm = $&meas_tz_db"
echo "bw_hg_mhz = $&bw_hg_mhz"
echo "peaking_hg_db = $&meas_peaking_db"
set tz_hg_dbohm = $&meas_tz_db

* sweep low gain
alter vgain dc = 0
ac dec 50 1e5 1e10
let meas_tz = v(outp) - v(outn)
let meas_fref = 20e6
.endc
.include $ROOT/benches/meas/bandwidth.inc
.control
let gain_step_db = $tz_hg_dbohm - meas_tz_db
let bw_lg_mhz = meas_bw / 1e6
echo "tz_lg_dbohm = $&meas_tz_db"
echo "peaking_lg_db = $&meas_peaking_db"
echo "bw_lg_mhz = $&bw_lg_mhz"
echo "gain_step_db = $&gain_step_db"

* read the stage gains at 20 MHz in both gains
ac lin 1 20e6 20e6
let gain_stage_lg = mag((v(xdut.midp) - v(xdut.midn)) / (v(xdut.inp) - v(xdut.inn)))
echo "gain_stage_lg = $&gain_stage_lg"
alter vgain dc = $supply
ac lin 1 20e6 20e6
let gain_stage_hg = mag((v(xdut.midp) - v(xdut.midn)) / (v(xdut.inp) - v(xdut.inn)))
let follower_gain = mag((v(outp) - v(outn)) / (v(xdut.midp) - v(xdut.midn)))
echo "gain_stage_hg = $&gain_stage_hg"
echo "follower_gain = $&follower_gain"

* converter pole, inn over inp
ac dec 50 1e3 1e8
let meas_tz = v(xdut.inn) / v(xdut.inp)
let meas_fref = 1e3
.endc
.include $ROOT/benches/meas/bandwidth.inc
.control
let s2d_pole_mhz = meas_bw / 1e6
echo "s2d_pole_mhz = $&s2d_pole_mhz"
.endc
.end

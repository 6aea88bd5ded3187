AC response waveforms
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save vdd outp outn
set wr_singlescale
set wr_vecnames

* keep the supply for the gain pin
op
let supply = v(vdd)
set supply = $&supply

* sweep high gain
ac dec 50 1e5 1e10
let tz_dbohm = db(v(outp) - v(outn))
wrdata ac_hg.dat tz_dbohm
meas ac tz_hg_dbohm find tz_dbohm at=20e6

* sweep low gain
alter vgain dc = 0
ac dec 50 1e5 1e10
let tz_dbohm = db(v(outp) - v(outn))
wrdata ac_lg.dat tz_dbohm
meas ac tz_lg_dbohm find tz_dbohm at=20e6
alter vgain dc = $supply
.endc
.end

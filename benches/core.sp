Converter pole of the receiver core
.include $ROOT/cells/rx_core.spice
.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/beta_bias.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}

* core with fb closed on tia, loaded by the gain stage and biased as in the channel
* The gain stage drives the fixture's comparator loads, which stand in for the followers.
xcore iin tia tia inp inn gain_hi vbp vcm vdd 0 rx_core
xgain inp inn outp outn gain_hi vbn vdd 0 gain_stage
xbias vbn vbp vcm vdd 0 beta_bias

.control
save inp inn

* converter pole, inn over inp
ac dec 50 1e3 1e8
let meas_tz = v(inn) / v(inp)
let meas_fref = 1e3
.endc
.include $ROOT/benches/meas/bandwidth.inc
.control
let s2d_pole_mhz = meas_bw / 1e6
echo "s2d_pole_mhz = $&s2d_pole_mhz"
.endc
.end

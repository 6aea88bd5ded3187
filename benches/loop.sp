Input-stage loop gain by double injection
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0
vgain gainsrc 0 {vdd}

* core with its loop opened between tia and fb
xcore iin fb tia inp inn gain_hi vbp vcm vdd 0 rx_core
vtian tia fb dc 0 ac 0
itian 0 tia dc 0 ac 0

* real loads and bias
xgain inp inn midp midn gain_hi vbn vdd 0 gain_stage
xdrv midp midn outp outn vbn vdd 0 sf_driver
xbias vbn vbp vcm vdd 0 beta_bias
cwinp inp 0 15f
cwinn inn 0 15f

.control
set meas_drive = tia
set meas_sweep = "dec 50 1e5 1e10"
.endc
.include $ROOT/benches/meas/loopgain.inc
.control
echo "pm_hg_deg = $&meas_pm"
let funity_hg_mhz = meas_funity / 1e6
echo "funity_hg_mhz = $&funity_hg_mhz"

* low gain
alter vgain dc = 0
.endc
.include $ROOT/benches/meas/loopgain.inc
.control
echo "pm_lg_deg = $&meas_pm"
let funity_lg_mhz = meas_funity / 1e6
echo "funity_lg_mhz = $&funity_lg_mhz"
.endc
.end

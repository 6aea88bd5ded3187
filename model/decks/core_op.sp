Receiver core at rest, device listing
.include setup.inc
vdd vdd 0 {vdd}
cpd pd 0 0.5p
rpd pd iin 20
ipd pd 0 dc 0
rgain gainsrc gain_hi 1k
vgain gainsrc 0 {vdd}
vbp vbp 0 {vbp_level}
vcm vcm 0 {vcm_level}
vbn vbn 0 {vbn_level}
xcore iin tia tia inp inn gain_hi vbp vcm vdd 0 rx_core

* next stage, with its own load
xgain inp inn midp midn gain_hi vbn vdd 0 gain_stage
xdrv midp midn outp outn vbn vdd 0 sf_driver
cwinp inp 0 15f
cwinn inn 0 15f
cwmidp midp 0 10f
cwmidn midn 0 10f
cloadp outp 0 120f
cloadn outn 0 120f

.control
save iin tia inp inn midp midn outp outn

* settle with no light in high gain
* An operating point that fails turns silently into a transient, so the devices are listed at the end of one.
tran 2n 3u 0 10n
let last = length(time) - 1
let late = time ge 2e-6
let drift = 0
foreach node iin tia inp inn midp midn outp outn
  let moved = vecmax(abs(v($node) - v($node)[last]) * late)
  if moved > drift
    let drift = moved
  end
end
let drift_hg_mv = drift * 1e3
echo "drift_hg_mv = $&drift_hg_mv"

* list the devices under their full names
set altshow
show m : vds gm gds cgs cgd cgb cdg capbd capbs cgso cgdo cgbo > devices_hg.txt
show c : capacitance > capacitors.txt

* the same in low gain
alter vgain dc = 0
tran 2n 3u 0 10n
let last = length(time) - 1
let late = time ge 2e-6
let drift = 0
foreach node iin tia inp inn midp midn outp outn
  let moved = vecmax(abs(v($node) - v($node)[last]) * late)
  if moved > drift
    let drift = moved
  end
end
let drift_lg_mv = drift * 1e3
echo "drift_lg_mv = $&drift_lg_mv"
show m : vds gm gds cgs cgd cgb cdg capbd capbs cgso cgdo cgbo > devices_lg.txt
.endc
.end

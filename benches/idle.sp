Idle levels and supply power
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save vdd vdd#branch iin outp outn xdut.tia xdut.vcm xdut.xgain.tailp

* settle with no light
tran 2n 3u 0 10n

* read the last point
let last = length(time) - 1
let power_mw = -v(vdd)[last] * i(vdd)[last] * 1e3
let tail_v = v(xdut.xgain.tailp)[last]
let tia_v = v(xdut.tia)[last]
let vcm_v = v(xdut.vcm)[last]
echo "power_mw = $&power_mw"
echo "tail_v = $&tail_v"
echo "tia_v = $&tia_v"
echo "vcm_v = $&vcm_v"

* read the input and output levels and the supply current
let iin_v = v(iin)[last]
let supply_ma = -i(vdd)[last] * 1e3
let out_cm_v = (v(outp)[last] + v(outn)[last]) / 2
echo "iin_v = $&iin_v"
echo "supply_ma = $&supply_ma"
echo "out_cm_v = $&out_cm_v"
.endc
.end

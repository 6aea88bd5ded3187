Transimpedance and offset of one mismatch sample
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* transimpedance at 20 MHz
ac lin 1 20e6 20e6
let tz_dbohm = db(v(outp) - v(outn))
set tz_dbohm = $&tz_dbohm

* settled offset with no light
tran 2n 3u 0 10n
let last = length(time) - 1
let offset_mv = (v(outp)[last] - v(outn)[last]) * 1e3
let ok = ($tz_dbohm ge 67) * (abs(offset_mv) le 50)
echo "tz_dbohm = $tz_dbohm"
echo "offset_mv = $&offset_mv"
echo "ok = $&ok"
.endc
.end

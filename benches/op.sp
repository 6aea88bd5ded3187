Device margins with no input
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/fixture.inc
ipd pd 0 dc 0
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save vdd outp outn xdut.tia xdut.inp xdut.inn xdut.midp xdut.midn xdut.vbn xdut.vbp xdut.vcm xdut.xgain.tailp xdut.xcore.rail

* settle with no light
* An operating point that fails turns silently into a transient, so the levels come from the end of a transient.
tran 2n 3u 0 10n

* find how far each level moved in the last microsecond
let last = length(time) - 1
let late = time ge 2e-6
let drift = 0
foreach node outp outn xdut.tia xdut.inp xdut.inn xdut.midp xdut.midn xdut.vbn xdut.vbp xdut.vcm xdut.xgain.tailp
  let moved = vecmax(abs(v($node) - v($node)[last]) * late)
  if moved > drift
    let drift = moved
  end
end
let drift_mv = drift * 1e3
echo "drift_mv = $&drift_mv"

* read the output common mode
let out_cm_v = (v(outp)[last] + v(outn)[last]) / 2
let out_offset_mv = (v(outp)[last] - v(outn)[last]) * 1e3
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"

* read the drop across Mp1's rail filter
let rail_drop_mv = (v(vdd)[last] - v(xdut.xcore.rail)[last]) * 1e3
echo "rail_drop_mv = $&rail_drop_mv"

* list every MOS device at the last point
* altshow prints each device under its full name, where the table form cuts names at 20 characters.
set altshow
show m : vds vdsat id > devices.txt
.endc
.end

Receiver channel at 20 MHz
.include setup.inc
.include fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* both gains
ac lin 1 20e6 20e6
let channel_tz_hg = mag(v(outp) - v(outn))
echo "channel_tz_hg = $&channel_tz_hg"
alter vgain dc = 0
ac lin 1 20e6 20e6
let channel_tz_lg = mag(v(outp) - v(outn))
echo "channel_tz_lg = $&channel_tz_lg"
.endc
.end

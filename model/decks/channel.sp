Receiver channel on transistors
.include setup.inc
.include fixture.inc
ipd pd 0 dc 0 ac 1
vgain gainsrc 0 {vdd}
xdut iin outp outn gain_hi vdd 0 rx_channel

.control
save outp outn

* both gains, and the high-gain sweep for the bandwidth
ac lin 1 20e6 20e6
let channel_tz_hg = mag(v(outp) - v(outn))
echo "channel_tz_hg = $&channel_tz_hg"
ac dec 50 20e6 1e10
wrdata channel_tz.txt mag(v(outp) - v(outn))
alter vgain dc = 0
ac lin 1 20e6 20e6
let channel_tz_lg = mag(v(outp) - v(outn))
echo "channel_tz_lg = $&channel_tz_lg"
.endc
.end

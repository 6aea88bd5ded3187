* Stand-in channel, common mode slowest after the 1 us ramp
.subckt rx_channel iin outp outn gain_hi vdd vss

* hold the input at vss
riin iin vss 1k

* follow the supply with the common mode, 0.1 V/V with a time constant of 1 us
bcommon commonsource vss v = 0.1 * v(vdd, vss)
rcommon commonsource common 1k
ccommon common vss 1n

* follow it with the differential output, 0.5 V/V with a time constant of 0.3 us
bdifference differencesource vss v = 0.5 * v(vdd, vss)
rdifference differencesource difference 1k
cdifference difference vss 0.3n

* add 10 mV at the full supply with a time constant of 10 ms
* The run ends long before this part settles, so only a final value read from an operating point sees it.
bdrift driftsource vss v = 0.01 * v(vdd, vss) / 1.8
rdrift driftsource drift 1meg
cdrift drift vss 10n

* split into the two outputs
bp outp vss v = v(common) + (v(difference) + v(drift)) / 2
bn outn vss v = v(common) - (v(difference) + v(drift)) / 2
.ends rx_channel

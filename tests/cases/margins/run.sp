* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt rx_channel iin outp outn gain_hi vdd vss
xcore iin tia tia inp inn gain_hi vbp vcm vdd vss rx_core
xgain inp inn midp midn gain_hi vbn vdd vss gain_stage
xdrv midp midn outp outn vbn vdd vss sf_driver
xbias vbn vbp vcm vdd vss beta_bias
cwinp inp vss 15f
.ends rx_channel
vdd vdd 0 {vdd}
ipd pd 0 dc 0
xdut iin outp outn gain_hi vdd 0 rx_channel
.control
tran 2n 3u 0 10n
show m : vds vdsat id > devices.txt
.endc
.end

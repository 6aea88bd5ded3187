* Receiver channel
.subckt rx_channel iin outp outn gain_hi vdd vss

* Close fb on tia in the core
xcore iin tia tia inp inn gain_hi vbp vcm vdd vss rx_core

* Amplify and drive
xgain inp inn midp midn gain_hi vbn vdd vss gain_stage
xdrv midp midn outp outn vbn vdd vss sf_driver

* Bias every block
xbias vbn vbp vcm vdd vss beta_bias

* Estimate the wire loads between blocks
cwinp inp vss 15f
cwinn inn vss 15f
cwmidp midp vss 10f
cwmidn midn vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwvbn vbn vss 30f
cwvbp vbp vss 20f
cwvcm vcm vss 20f
.ends rx_channel

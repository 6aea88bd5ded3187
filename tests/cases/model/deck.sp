Receiver core at rest, device listing
.include setup.inc
vdd vdd 0 {vdd}
cpd pd 0 0.5p
rpd pd iin 20
xcore iin tia tia inp inn gain_hi vbp vcm vdd 0 rx_core
.end

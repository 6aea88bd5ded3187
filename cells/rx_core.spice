* Receiver core
.include vcf_tia.spice
.include s2d_lpf.spice

.subckt rx_core iin fb tia inp inn gain_hi vbp vcm vdd vss
xtia iin fb tia rail gain_hi vbp vdd vss vcf_tia
xs2d tia inp inn rail vcm vss s2d_lpf
.ends rx_core

* Single-to-differential converter
.subckt s2d_lpf tia inp inn rail vcm vss

* Couple tia to inp through 2 pF, two 22 um plates (1.96 pF at tt)
* Cc frees the pair's input level from the inverter's trip point.
* Two plates, so that they sit in one row with Cs under the resistor bank.
xcc1 tia inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 tia inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Bias inp from vcm through 500 kOhm (500.3 kOhm at tt)
* The high-pass corner with Cc sits near 160 kHz.
* 20 straight 52 um segments joined in metal, listed from inp as drawn. The 0.69 um device is
* the one Magic extracts, so schematic and extraction simulate the same model.
xrb1 inp rb1 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po_0p69 l=52
xrb20 rb19 vcm vss sky130_fd_pr__res_high_po_0p69 l=52

* Low-pass inp to inn through 250 kOhm and 1 pF (250.2 kOhm and 0.98 pF at tt, from both Cs plates)
* Both pair inputs take their DC level through the same path from vcm, so the converter adds no offset.
* 10 straight 52 um segments, listed from inp as drawn
xrs1 inp rs1 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs8 rs7 rs8 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs9 rs8 rs9 vss sky130_fd_pr__res_high_po_0p69 l=52
xrs10 rs9 inn vss sky130_fd_pr__res_high_po_0p69 l=52
xcs inn vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ 0.69 pF
* Return 0.3 of Cs to Mp1's rail
* inn then carries the rail's ripple as tia does, and it cancels in inp - inn. tia follows 0.18 to
* 0.22 of the rail at 1 MHz and a rising share toward the filter pole, so 0.3 leaves the least residue.
xcsr inn rail sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF
.ends s2d_lpf

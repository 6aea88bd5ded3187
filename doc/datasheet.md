# LiDAR receiver channel

The receiver channel turns the photocurrent pulse of a 0.5 pF photodiode into a differential voltage pulse for a timing comparator. It is one of the 16 channels of the analog front end of a linear-mode LiDAR sensor, on SKY130, for a supply of 1.62 to 1.98 V and -40 to 85 C. A voltage-mode CMOS feedforward (VCF) input stage converts the current to a voltage. An RC single-to-differential converter, a resistively loaded lvt pair and two source followers then drive the comparator's 100 fF per side. A beta-multiplier reference biases every block. The channel has no clock and no logic, and a static pin selects one of two gains.

```
                 gain_hi --------------------------------+            vbn, vbp, vcm (beta_bias)
                    |                                    |                     |
 photodiode --> [ vcf_tia ] --tia--> [ s2d_lpf ] --inp, inn--> [ gain_stage ] --> [ sf_driver ] --> outp, outn
 (iin)             fb <---'           Cc, Rb, Rs, Cs           lvt pair, tail      NMOS followers   100 fF each
                 |______________ rx_core ______________________|
```

## Sources of the figures

Every figure in this datasheet names its source and the run that made it.

| source | meaning | run |
|---|---|---|
| extracted | rx_core from its Magic extraction (capacitance only, layout/rx_core.py), the other blocks from their schematics with junction areas and estimated wire loads | `signoff run signoff/rx_channel.toml`, the run of 2026-12-19 whose report ended SIGNOFF PASS |
| schematic | every block from its schematic | `signoff sim signoff/rx_channel.toml BENCH --schematic` |
| model | the numpy and scipy model in model/, from block runs at the same corner | bench model of `signoff run signoff/rx_channel.toml` |
| characterisation | benches outside the sign-off, on the extracted core unless stated | the make target that each section names |

The sign-off command labels every row of the channel "met on the schematic", and its spec/values.csv gives the netlist as schematic, although each run's cells.spice holds the Magic extraction of rx_core. The label is the command's own wording, and the source column below says which netlist each figure came from.

Min and max are taken over the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). Typ is tt.

## Ports

| port | direction | function |
|---|---|---|
| iin | input | photodiode cathode; photocurrent flows out of iin |
| gain_hi | input | static gain select; vdd selects high gain, vss low gain |
| outp, outn | output | differential output; outp - outn rises with light |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| photodiode | 0.5 pF, with 20 ohm in series, edges of 0.5 ns or slower |
| output load | 100 fF on each output, to vss |
| gain_hi | held at vdd or vss; the benches drive it through 1 kOhm |
| supply ripple | under 0.72 mV from 1 to 100 MHz keeps it below the input noise at every corner (see supply rejection) |

## Gain modes

gain_hi selects the gain before a measurement and must not move during one. In high gain the input stage is closed by Rf (2.5 kOhm) alone. In low gain one nfet_01v8_lvt switch in an isolated p-well puts Rf_lg in parallel with Rf, and two pfet switches shunt the gain-stage loads.

| gain_hi | mode | transimpedance at 20 MHz (extracted) | use |
|---|---|---|---|
| vdd | high gain | 72.4 to 77.1 dBOhm | weak returns, up to 66.7 uA before the peak compresses by 10 % (model, ss_cold) |
| vss | low gain | 42.7 to 48.0 dBOhm | strong returns, 500 uA pulses within 12.3 % of the small-signal gain |

## Electrical characteristics

High gain unless stated, photodiode fixture at iin, 100 fF on each output.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| transimpedance, high gain | 20 MHz | 72.38 | 75.00 | 77.06 | dBOhm | extracted |
| bandwidth, high gain | upper -3 dB point against 20 MHz | 400.6 | 464.2 | 470.8 | MHz | extracted |
| peaking, high gain | largest above 20 MHz | 0.008 | 0.015 | 0.021 | dB | extracted |
| half-height width | 20 uA, 4 ns pulse | 3.956 | 3.975 | 3.983 | ns | extracted |
| pulse peak | 20 uA, 4 ns pulse | 82.8 | 113.4 | 146.5 | mV | extracted |
| transimpedance, low gain | 20 MHz | 42.67 | 45.59 | 48.03 | dBOhm | extracted |
| gain step | high less low gain at 20 MHz | 28.28 | 29.41 | 29.71 | dB | extracted |
| bandwidth, low gain | upper -3 dB point against 20 MHz | 1186 | 1571 | 2037 | MHz | extracted |
| peaking, low gain | largest above 20 MHz | 0.027 | 0.039 | 0.050 | dB | extracted |
| low-gain pulse peak error | 500 uA, 4 ns, against the corner's low-gain transimpedance | -12.3 | -1.2 | +0.4 | % | extracted |
| converter pole | inn over inp | 0.435 | 0.559 | 0.740 | MHz | extracted |
| input-referred noise | 1 MHz to 1 GHz, over the 20 MHz transimpedance | 114.2 | 141.9 | 182.5 | nA rms | extracted |
| input-referred noise | as above | 126.3 | 151.0 | 187.1 | nA rms | schematic |
| input-stage phase margin, high gain | double injection between tia and fb | 72.4 | 85.2 | 96.9 | deg | extracted |
| input-stage phase margin, low gain | as above | 71.6 | 74.1 | 84.2 | deg | extracted |
| reference after a supply ramp | 0 V to vdd in 10 us, over its operating point | 1.00 | 1.00 | 1.00 | | schematic (beta_bias alone) |
| reference settling | after the ramp, to within 2 % | 0 | 0 | 0 | us | schematic (beta_bias alone) |
| gain-stage tail voltage | no input | 0.316 | 0.378 | 0.445 | V | extracted |
| power | no input | 2.87 | 5.81 | 10.08 | mW | extracted |
| output common-mode level | no input, outp and outn | 0.275 | 0.517 | 0.794 | V | model (sf_driver block run) |
| output offset sigma | 30 copies of the gain stage and of the followers, fixed seed | 5.75 | 6.19 | 6.69 | mV | model |
| dynamic range | see dynamic range | 13,686 | 21,592 | 27,636 | | model |

The specification states power at tt alone (5.81 mW against 13 mW). The other corners come from the same idle bench. The output common-mode level falls to 0.275 V at ss_hot, so a comparator that takes this output must accept an input level that low.

### Mismatch

The mismatch bench runs 30 fixed-seed samples at ss_cold and at ss_hot, in high gain, with no trim.

| corner | samples kept | lowest transimpedance | largest offset | offset sigma | model's offset sigma |
|---|---|---|---|---|---|
| ss_cold | 30 of 30 | 76.71 dBOhm | 19.75 mV | 7.08 mV | 6.69 mV |
| ss_hot | 30 of 30 | 75.55 dBOhm | 17.13 mV | 6.08 mV | 5.75 mV |

A sample is kept when its transimpedance is 67 dBOhm or more and its output offset 50 mV or less. The converter takes inp and inn from vcm through resistors that carry no DC current, so the offset comes from the gain stage and the followers alone.

![Mismatch histogram](plots/mismatch.png)

## Model

model/ predicts the channel from its blocks. The command bench model simulates each block alone at the corner, loaded by its next stage and biased from levels that beta_bias gives at that corner. From these runs it reads the input stage's gm, output resistance, Rf and capacitances, the converter's coupling, high-pass and low-pass, the gain stage's gain and pole, and the followers' gain and pole into 100 fF. Their cascade gives the transimpedance in both gains and the bandwidth. Noise is each block's own .noise density carried through the gains that follow it, offset is the sigma of 30 mismatched copies of each block, and the pulse peak comes from each block's linear response followed by its measured DC transfer.

The input stage follows the VCF expression. Its mid-band transimpedance is

    Tz = (1 - gm Rf) / (gm + 1/Rout),   gm = gm1 + gm2 + gm3

and the model extends it with the capacitances at iin and tia, the capacitance across Rf and a small lag of gm, which set its bandwidth. The bench also runs the whole channel at 20 MHz and prints tz_error_db, the model's high-gain transimpedance less the transistors'.

| corner | model Tz (dBOhm) | transistors (dBOhm) | error (dB) | low-gain error (dB) | model bandwidth (MHz) | transistors (MHz) | model noise (nA) | transistors (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 75.004 | 74.998 | +0.006 | -0.028 | 456.7 | 464.2 | 139.0 | 141.9 |
| ss_cold | 77.070 | 77.062 | +0.008 | -0.025 | 465.4 | 442.6 | 111.7 | 114.2 |
| ss_hot | 75.745 | 75.738 | +0.008 | -0.023 | 419.2 | 400.6 | 131.8 | 134.6 |
| ff_cold | 73.382 | 73.377 | +0.005 | -0.035 | 448.0 | 470.8 | 142.0 | 144.4 |
| ff_hot | 72.385 | 72.379 | +0.006 | -0.029 | 403.4 | 424.1 | 179.8 | 182.5 |

The specification holds the model to within 1 dB of the transistors on mid-band transimpedance, and it is within 0.01 dB at every corner. Bandwidth agrees within 5 %. The model's noise reads 2 to 3 nA low. It leaves out the bias network, which the noise breakdown puts at 11.8 nA of the 151 nA schematic total at tt, and it carries the gain stage and the followers as single poles. Note that the input stage alone reads about 13 % high in bandwidth on the model at tt, and that errors of the two signs largely cancel in the cascade.

To run the model at one corner, use `signoff sim signoff/rx_channel.toml model --corner tt`.

### Dynamic range

Dynamic range is the largest high-gain pulse current, where the peak of a 4 ns pulse falls 10 % below the 20 MHz transimpedance times the current, over the rms input noise, times the high-gain to low-gain ratio of the transistor channel at 20 MHz.

| corner | current at 10 % error (model) | rms input noise (model) | gain ratio (transistors) | dynamic range |
|---|---|---|---|---|
| tt | 101.6 uA | 139.0 nA | 29.41 dB | 21,592 |
| ss_cold | 66.7 uA | 111.7 nA | 29.03 dB | 16,886 |
| ss_hot | 69.6 uA | 131.8 nA | 28.28 dB | 13,686 |
| ff_cold | 108.4 uA | 142.0 nA | 29.12 dB | 21,800 |
| ff_hot | 162.5 uA | 179.8 nA | 29.71 dB | 27,636 |

The stretch goal of 5,000 is met at every corner, with 13,686 at ss_hot the lowest.

## Characterisation

These benches measure what the specification has no row for. They run through make targets, one corner at a time, and are not part of the sign-off. The design notes list their decks and method in full.

### Supply rejection

`make psrr` puts 1 V of AC on vdd with no light in high gain and divides the differential output by the transimpedance at the same frequency, on the extracted core.

| corner | 1 MHz | 10 MHz | 100 MHz | rms input noise | ripple equal to the noise |
|---|---|---|---|---|---|
| tt | 125.1 uA/V | 123.4 uA/V | 153.4 uA/V | 141.9 nA | 0.93 mV |
| ss_cold | 87.1 uA/V | 85.6 uA/V | 110.7 uA/V | 114.2 nA | 1.03 mV |
| ss_hot | 89.5 uA/V | 89.2 uA/V | 114.5 uA/V | 134.6 nA | 1.18 mV |
| ff_cold | 170.2 uA/V | 167.4 uA/V | 200.1 uA/V | 144.4 nA | 0.72 mV |
| ff_hot | 167.1 uA/V | 164.7 uA/V | 202.1 uA/V | 182.5 nA | 0.90 mV |

The worst value is at 100 MHz at every corner. A sine on vdd whose amplitude is under 0.72 mV anywhere from 1 to 100 MHz stays below the rms input noise at every corner, so you must decouple the channel's supply well and keep switching currents of other circuits off it.

### Overload recovery

`make overload` drives a 1 mA, 4 ns pulse in high gain, about ten times the current at which the peak compresses by 10 % at tt (model), and times the output from the middle of the falling edge until it stays within 5 mV of its idle level, on the extracted core.

| corner | recovery | output peak | undershoot | tia excursion |
|---|---|---|---|---|
| tt | 472 ns | 742 mV | 196 mV | 825 mV |
| ss_cold | 543 ns | 585 mV | 328 mV | 699 mV |
| ss_hot | 513 ns | 609 mV | 187 mV | 676 mV |
| ff_cold | 403 ns | 655 mV | 118 mV | 998 mV |
| ff_hot | 394 ns | 843 mV | 99 mV | 940 mV |

The input stage recovers within a few nanoseconds. The slow tail is the converter's stored charge: during the pulse inp charges Cs through Rs, and inp - inn is still -5.2 mV at 300 ns at tt. After an overload, allow 550 ns before you trust a return of a few millivolts.

### High-gain linearity

`make linearity` steps 4 ns pulses in high gain from 1 uA to 2 mA and finds the current at which the peak falls 10 % below the 20 MHz transimpedance times the current, on the extracted core. The model's figure from the dynamic range table is beside it.

| corner | current at -10 % (extracted) | model | model error | peak error at 20 uA | largest peak up to 2 mA |
|---|---|---|---|---|---|
| tt | 104.6 uA | 101.6 uA | -2.9 % | +0.85 % | 762 mV |
| ss_cold | 67.5 uA | 66.7 uA | -1.2 % | +2.74 % | 600 mV |
| ss_hot | 75.0 uA | 69.6 uA | -7.3 % | +1.77 % | 609 mV |
| ff_cold | 110.3 uA | 108.4 uA | -1.7 % | -0.54 % | 662 mV |
| ff_hot | 162.9 uA | 162.5 uA | -0.3 % | -0.46 % | 882 mV |

The slow corners compress first. At ss_cold the -10 % point falls just after the sink of outn's follower leaves saturation, which the design notes place at a 379 mV output peak. The model errs low at every corner, so its dynamic range is a conservative figure. With the transistors' current in place of the model's, the dynamic range at ss_hot would read about 14,750.

## Plots

Each plot is drawn by scripts/datasheet_plots.py from simulation on the extracted core, and `make datasheet` draws them again.

![AC response](plots/ac_response.png)

![High-gain pulse](plots/pulse_high_gain.png)

![Low-gain pulse](plots/pulse_low_gain.png)

![Input noise density](plots/input_noise.png)

![Peak against current](plots/linearity.png)

![Layout](rx_core_layout.png)

The layout picture is drawn by scripts/layout_png.py from the GDS that layout/rx_core.py writes (`make layout-png`). The core measures 124.2 by 57.0 um.

## Port from the published circuit

The channel is ported from the VCF-TIA of "CMOS Integrated Circuits for Various Optical Applications", section 2.2.2, built in a 0.18 um CMOS process. That circuit has the same chain: the VCF input stage, a low-pass filter for single-to-differential conversion, a differential gain stage and an output buffer. The changes, with the findings of the design review (doc/design_review.rst) that drove them, are listed below.

| change | reason |
|---|---|
| Mp1 is a pfet_01v8_lvt at L = 0.35 um, the shortest modelled | keeps Vsg overdrive at ss_cold and 1.62 V |
| Cc couples tia to the pair, and Rb biases both pair inputs from vcm, a replica Vgs plus an IR drop | the inverter's trip point no longer sets the pair's tail, which fell to 0.03 to 0.18 V at ss_cold (DR-1) |
| low gain is budgeted with the full VCF expression at Rf_eff of 210 to 315 ohm, and the gain-stage loads are shunted | Rf alone near 100 ohm made the transimpedance change sign between corners (DR-2) |
| two gains from one switch in an isolated p-well over deep n-well, in place of four NMOS switches with series resistors | a switch with its body at vss had kilohms of Ron at mid-rail at ss_cold, and one sized down to 10 ohm loaded iin and tia with 0.2 to 0.5 pF (DR-3); the automatic gain control loop comes later |
| the noise bench divides rms output noise by the 20 MHz transimpedance | inoise_total would have read about twice the specification's figure (DR-4) |
| Rf of 2.5 kOhm with a gain stage of 3.2 | at ff_cold a lower Rf put the transimpedance under 72 dBOhm (DR-5) |
| source followers into 100 fF replace the 50 ohm output buffer | the load is an on-chip comparator, not a measurement instrument |
| the pair runs at W/L of 20 | a weak-inversion pair compressed by 10 % at 13 uA and would have cut the dynamic range to about 3,100 (DR-7) |
| a beta-multiplier reference with start-up gives every bias | the channel biases itself, and vcm tracks the pair's Vgs over process and temperature |

Two findings are still open. DR-6, the per-device noise budget, misses 20 % on the input devices and on the followers, although the total stays under the 250 nA limit. DR-3's comparison of bandwidth with and without the switch is taken on the schematic and misses its 5 % band. doc/design_review.rst gives both in full.

## Integration

- Tie gain_hi to vdd or vss, or drive it from static logic. It reaches the switch gate through an inverter, and no gain change is specified while a pulse is present.
- Keep outp and outn loads near 100 fF each. A larger load lowers the followers' pole, which the model puts at 4.5 GHz at ss_hot.
- Decouple vdd as the supply rejection above requires.
- After a high-gain overload, the output returns within 5 mV in 550 ns or less.

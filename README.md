# LiDAR receiver channel

This IP is one receiver channel of a 16-channel analog front end for an automotive linear-mode LiDAR sensor, built on SKY130 for 1.62 to 1.98 V and -40 to 85 C. It turns the photocurrent pulse of a 0.5 pF photodiode into a differential voltage pulse for a timing comparator. The input is a voltage-mode CMOS feedforward (VCF) transimpedance stage, ported from the 0.18 um design in "CMOS Integrated Circuits for Various Optical Applications" (section 2.2.2). The channel has no clock and no logic, and its gain pin is static.

```
                 gain_hi --------------------------------+            vbn, vbp, vcm (beta_bias)
                    |                                    |                     |
 photodiode --> [ vcf_tia ] --tia--> [ s2d_lpf ] --inp, inn--> [ gain_stage ] --> [ sf_driver ] --> outp, outn
 (iin)             fb <---'           Cc, Rb, Rs, Cs           lvt pair, tail      NMOS followers   100 fF each
                 |______________ rx_core ______________________|
```

| block | file | function |
|---|---|---|
| vcf_tia | cells/vcf_tia.spice | inverter Mp1/Mn2 closed by Rf (2.5 kOhm), feedforward device Mn3 behind Rg, current source Mp4, low-gain switch in an isolated p-well |
| s2d_lpf | cells/s2d_lpf.spice | Cc couples tia to inp, Rb biases inp from vcm, Rs and Cs low-pass inp to inn near 0.6 MHz |
| rx_core | cells/rx_core.spice | vcf_tia and s2d_lpf, the block that will be drawn |
| gain_stage | cells/gain_stage.spice | resistively loaded nfet_01v8_lvt pair, gain 3.2 in high gain and 1.4 in low gain at tt |
| sf_driver | cells/sf_driver.spice | NMOS source followers into the comparator's 100 fF per side |
| beta_bias | cells/beta_bias.spice | beta-multiplier reference with start-up, giving vbn, vbp and vcm |
| rx_channel | cells/rx_channel.spice | the top level, with estimated wire loads between blocks |

## Ports

| port | direction | function |
|---|---|---|
| iin | input | photodiode cathode; photocurrent flows out of iin |
| gain_hi | input | static; vdd selects high gain, vss low gain |
| outp, outn | output | differential output; outp - outn rises with light |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below is from the transistor schematic, with junction areas and estimated wire loads, from one run of `signoff run signoff/rx_channel.toml` (the `make signoff` target). No layout has been drawn yet, so no figure is from an extracted layout. Worst is the worst value over the five corners of the locked corner list (tt; ss and ff at -40 and 85 C with the supply at 1.62 and 1.98 V).

| figure | limit | tt | worst, corner |
|---|---|---|---|
| half-height width, 20 uA 4 ns pulse, high gain | 3 to 6 ns | 3.97 ns | 3.93 ns, ss_cold |
| high-gain transimpedance at 20 MHz | 70 dBOhm or more | 74.9 dBOhm | 72.3 dBOhm, ff_hot |
| bandwidth, high gain | 200 MHz or more | 604 MHz | 515 MHz, ff_hot |
| low-gain transimpedance at 20 MHz | 50 dBOhm or less | 45.5 dBOhm | 47.9 dBOhm, ss_cold |
| gain step | 20 dB or more | 29.4 dB | 28.3 dB, ss_hot |
| 500 uA pulse peak against low-gain transimpedance | within 15% | -1.6% | -12.2%, ss_cold |
| converter pole | 1 MHz or less | 0.58 MHz | 0.77 MHz, ff_cold |
| input-referred noise, 1 MHz to 1 GHz | 250 nA rms or less | 155 nA | 190 nA, ff_hot |
| peaking, high gain | 1.5 dB or less | 0.003 dB | 0.05 dB, ss_cold |
| peaking, low gain | 1.5 dB or less | 0.006 dB | 0.014 dB, ff_cold |
| input-stage phase margin, high gain | 50 deg or more | 68.8 deg | 55.4 deg, ss_cold |
| input-stage phase margin, low gain | 50 deg or more | 71.7 deg | 68.7 deg, ss_hot |
| reference after a supply ramp, over its operating point | 0.95 to 1.05 | 1.00 | 1.00 at every corner |
| reference settling after the ramp | 10 us or less | 0 us | 0 us at every corner |
| gain-stage tail voltage | 0.2 V or more | 0.38 V | 0.32 V, ss_cold |
| power with no input | 13 mW or less at tt | 5.80 mW | |
| mismatch yield, 30 samples each at ss_cold and ss_hot | 29 of 30 | | 30 of 30 at both |

The same ac bench prints the stage gains at 20 MHz. gain_stage reads 3.23 in high gain and 1.41 in low gain at tt (2.87 to 3.71 and 1.25 to 1.64 over the corners), and the followers read 0.86.

In the mismatch runs the lowest transimpedance was 75.4 dBOhm and the largest output offset 20.8 mV, with an offset sigma of 6.1 mV at ss_cold. The model's agreement row and the stretch dynamic range are not measured yet, because the model is not built. signoff/pending lists these and every other open item.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines; it is not part of this repository. `signoff run signoff/rx_channel.toml` runs every bench at every corner and holds each figure to the specification's limits, which it reads from the locked file signoff/rx_channel.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the case today.

## Getting started

Two commands do all the set-up on a fresh machine and run the work:

```
make main    # installs what is missing, then simulates the channel's pulse and AC responses at typical
make test    # installs what is missing, then runs the project's tests
```

`make signoff` runs the whole sign-off and prints the open items. `make switch-load` measures the high-gain bandwidth at typical with and without the low-gain switch. While you design, `signoff sim signoff/rx_channel.toml BENCH --corner tt` runs one bench at one corner.

## Benches

Each bench is a plain ngspice deck in benches/. It drives iin from a photodiode fixture (a current source with 0.5 pF across it and 20 Ohm in series, 0.5 ns edges), ties gain_hi through 1 kOhm and loads each output with 100 fF. The measurements that the benches share are ngspice control scripts in benches/meas/, and each has known-answer cases in tests/cases/.

| bench | figures |
|---|---|
| ac | tz_hg_dbohm, bw_hg_mhz, peaking_hg_db, tz_lg_dbohm, peaking_lg_db, gain_step_db, s2d_pole_mhz, and the stage gains gain_stage_hg, gain_stage_lg, follower_gain |
| noise | in_rms_na, the output noise from 1 MHz to 1 GHz over the 20 MHz transimpedance |
| loop | pm_hg_deg, pm_lg_deg, by double injection between tia and fb |
| pulse_hg | width_ns, peak_mv |
| pulse_lg | peak_error_pct |
| idle | power_mw, tail_v, tia_v, vcm_v |
| startup | iref_ratio, settle_us |
| mismatch | ok, tz_dbohm, offset_mv |

Note that ngspice 45 reports onoise_total as an rms voltage, and as a power only when sqrnoise is set. The noise measurement handles both, so the figure is always the square root of the integrated output noise power over the transimpedance.

## Documents

doc/design_review.rst keeps the findings of the plan's review with the run that covers each, and doc/design_notes.md records the design failures met so far with their causes and fixes.

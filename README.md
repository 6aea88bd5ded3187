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
| s2d_lpf | cells/s2d_lpf.spice | Cc (two 22 um MIM plates) couples tia to inp, Rb (20 segments) biases inp from vcm, Rs (10 segments) and Cs low-pass inp to inn, 0.56 MHz at tt |
| rx_core | cells/rx_core.spice, layout/rx_core.py | vcf_tia and s2d_lpf, the drawn block |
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

Every figure below comes from one run of `signoff run signoff/rx_channel.toml` (inside `make signoff`), in which rx_core is simulated from its extracted layout (Magic, capacitance only) and gain_stage, sf_driver and beta_bias from their schematics, with junction areas and estimated wire loads between blocks. Worst is the worst value over the five locked corners (tt; ss and ff at -40 and 85 C with the supply at 1.62 and 1.98 V).

| figure | limit | source | tt | worst, corner |
|---|---|---|---|---|
| half-height width, 20 uA 4 ns pulse, high gain | 3 to 6 ns | extracted core | 3.98 ns | 3.96 ns, ss_cold |
| high-gain transimpedance at 20 MHz | 70 dBOhm or more | extracted core | 75.0 dBOhm | 72.4 dBOhm, ff_hot |
| bandwidth, high gain | 200 MHz or more (stretch 300) | extracted core | 464 MHz | 401 MHz, ss_hot |
| low-gain transimpedance at 20 MHz | 50 dBOhm or less | extracted core | 45.6 dBOhm | 48.0 dBOhm, ss_cold |
| gain step | 20 dB or more | extracted core | 29.4 dB | 28.3 dB, ss_hot |
| 500 uA pulse peak against low-gain transimpedance | within 15% | extracted core | -1.2% | -12.3%, ss_cold |
| converter pole | 1 MHz or less | extracted core | 0.56 MHz | 0.74 MHz, ff_cold |
| input-referred noise, 1 MHz to 1 GHz | 250 nA rms or less | extracted core | 142 nA | 182 nA, ff_hot |
| input-referred noise, 1 MHz to 1 GHz | 250 nA rms or less | schematic | 151 nA | 187 nA, ff_hot |
| peaking, high gain | 1.5 dB or less | extracted core | 0.015 dB | 0.021 dB, ss_cold |
| peaking, low gain | 1.5 dB or less | extracted core | 0.039 dB | 0.050 dB, ff_cold |
| input-stage phase margin, high gain | 50 deg or more | extracted core | 85.2 deg | 72.4 deg, ss_cold |
| input-stage phase margin, low gain | 50 deg or more | extracted core | 74.1 deg | 71.6 deg, ss_hot |
| reference after a supply ramp, over its operating point | 0.95 to 1.05 | schematic | 1.00 | 1.00 at every corner |
| reference settling after the ramp | 10 us or less | schematic | 0 us | 0 us at every corner |
| gain-stage tail voltage | 0.2 V or more | extracted core | 0.38 V | 0.32 V, ss_cold |
| power with no input | 13 mW or less at tt | extracted core | 5.81 mW | |
| mismatch yield, 30 samples each at ss_cold and ss_hot | 29 of 30 | extracted core | | 30 of 30 at both |
| model's high-gain transimpedance less the transistors', 20 MHz | within 1 dB | model | +0.006 dB | +0.008 dB, ss_cold |
| dynamic range (stretch 5,000) | | model | 21,592 | 13,686, ss_hot |

The schematic noise row comes from `signoff sim signoff/rx_channel.toml noise --corner X --schematic` at each corner, because the specification states noise on the schematic. The start-up bench runs beta_bias alone, so its rows never see the core. The drawn core alone has its own sign-off, `signoff run signoff/rx_core.toml`, which passes DRC, LVS and the converter pole on the extracted core (0.75 MHz at ff_cold, limit 1 MHz).

The ac bench also prints the stage gains at 20 MHz. gain_stage reads 3.23 in high gain and 1.41 in low gain at tt (2.87 to 3.71 and 1.25 to 1.64 over the corners), and the followers read 0.86. pulse_hg prints the ringing of the 20 uA pulse: the output overshoots its level at 9 ns by 2.6 % at tt and 4.8 % at ss_cold, and tia by 3.5 % and 8.7 %.

In the mismatch runs the lowest transimpedance was 75.5 dBOhm and the largest output offset 19.8 mV, with an offset sigma of 7.1 mV at ss_cold. The model (model/, bench model) builds the channel from block runs at each corner and reads within 0.01 dB of the transistors at every corner. Its dynamic range is 13,686 at ss_hot, the lowest corner, from a 10 % error current of 69.6 uA, 131.8 nA rms of input noise and a gain ratio of 28.3 dB. doc/datasheet.md gives every figure with its minimum, typical and maximum, the characterisation beyond the rows, the plots and the port note.

## Layout

![rx_core layout](doc/rx_core_layout.png)

rx_core is drawn by one klayout.db script, layout/rx_core.py, which `make layout` runs into build/gds/rx_core.gds. The GDS is never committed. The picture above is generated from it by scripts/layout_png.py (`make layout-png`). The core measures 124.2 by 57.0 um (7,080 um2). The input stage sits on the left, with the low-gain switch in its deep n-well ring, Rf_lg and Rg beside it, the MOS rows in the middle and Rf on the right. The converter's three MIM plates and its resistor bank take the right part.

| row | pattern, left to right | reason |
|---|---|---|
| NMOS | dummy, Mn2, Mn2, Mn3, Mn3, Mn2, Mn2, dummy | Mn2 and Mn3 share one centroid, so a gradient along the row moves their current ratio by second order only |
| PMOS | dummy, Mp4 x4, Mp1 x8, Mp4 x4, dummy | Mp1 (lvt) sits in its own island between the halves of Mp4, with the same centroid |

Each finger is 5 um (NMOS), 6 um (Mp1) or 7.5 um (Mp4) wide, and the dummies are tied to their rails. The long resistors are straight res_high_po segments joined in met1, and the schematic lists the same segments. Every port is labelled on metal in the top cell.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines; it is not part of this repository. `signoff run signoff/rx_channel.toml` runs every bench at every corner and holds each figure to the specification's limits, which it reads from the locked file signoff/rx_channel.limits.toml. `signoff run signoff/rx_core.toml` checks the drawn core (DRC in KLayout's deck and Magic's full rules, LVS, extraction and core_converter_pole, from the locked signoff/rx_core.limits.toml). Both configurations list planted faults, which the faults check applies to copies of the project. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN would mean that everything that failed is listed in signoff/pending. Both runs end SIGNOFF PASS today. signoff/pending still lists two targets of the design review that are unmet, the per-device noise budget and the switch-load comparison, neither of which is a row of the specification.

## Getting started

Two commands do all the set-up on a fresh machine and run the work:

```
make layout  # draws the receiver core into build/gds/rx_core.gds
make main    # installs what is missing, draws the core, then simulates the channel's pulse and AC responses at typical
make test    # installs what is missing, then runs the project's tests
```

`make layout` runs layout/rx_core.py with the first of $PYTHON_EXE and python3 that has the klayout module, and installs klayout into build/venv if neither has it. `make signoff` draws the core, runs both sign-offs and prints the open items. `make switch-load` measures the high-gain bandwidth at typical with and without the low-gain switch, on the schematic, and `make layout-png` redraws the layout picture. `make psrr` measures the supply rejection, referred to the input, at every corner on the extracted core. `make overload` times the recovery from a 1 mA pulse at every corner on the extracted core. `make noise-breakdown` groups the schematic's noise into the design review's budget lines at tt and ss_hot. `make linearity` steps the high-gain pulse from 1 uA to 2 mA at every corner and prints the current at which the peak falls 10 % below the 20 MHz transimpedance times the current. These four run the benches of benches/characterisation.toml outside the sign-off, and doc/design_notes.md keeps their results. `make datasheet` simulates the waveform benches of benches/characterisation.toml and two mismatch runs, and draws the plots in doc/plots/ and the layout picture. While you design, `signoff sim signoff/rx_channel.toml BENCH --corner tt` runs one bench at one corner, and `--schematic` runs it on the core's schematic instead of its extraction.

## Benches

Each bench is a plain ngspice deck in benches/. It drives iin from a photodiode fixture (a current source with 0.5 pF across it and 20 Ohm in series, 0.5 ns edges), ties gain_hi through 1 kOhm and loads each output with 100 fF. The measurements that the benches share are ngspice control scripts in benches/meas/, and each has known-answer cases in tests/cases/.

| bench | figures |
|---|---|
| ac | tz_hg_dbohm, bw_hg_mhz, peaking_hg_db, tz_lg_dbohm, peaking_lg_db, gain_step_db, s2d_pole_mhz, and the stage gains gain_stage_hg, gain_stage_lg, follower_gain |
| noise | in_rms_na, the output noise from 1 MHz to 1 GHz over the 20 MHz transimpedance |
| loop | pm_hg_deg, pm_lg_deg, by double injection between tia and fb |
| pulse_hg | width_ns, peak_mv, and overshoot_pct, undershoot_mv and tia_overshoot_pct against the level at 9 ns |
| pulse_lg | peak_error_pct |
| idle | power_mw, tail_v, tia_v, vcm_v |
| startup | iref_ratio, settle_us |
| mismatch | ok, tz_dbohm, offset_mv |
| model | a command bench (python -m model.bench) that simulates each block alone, builds the model and prints tz_error_db and dynamic_range with the model's other figures |
| core | s2d_pole_mhz of rx_core alone, loaded by gain_stage and biased by beta_bias (signoff/rx_core.toml) |
| psrr | input-referred supply rejection at 1, 10 and 100 MHz and its worst value, and the ripple that equals the rms input noise (characterisation) |
| overload | recovery_ns into 5 mV of the idle level after a 1 mA pulse, with the output peak and the tia excursion (characterisation) |
| noise_breakdown | each device's integrated output noise, written to contributions.txt for scripts/noise_breakdown.py (characterisation) |

Note that ngspice 45 reports onoise_total as an rms voltage, and as a power only when sqrnoise is set. The noise measurement handles both, so the figure is always the square root of the integrated output noise power over the transimpedance.

## Documents

doc/datasheet.md is the user guide for integrating one channel. doc/design_review.rst keeps the findings of the plan's review with the run that covers each, and doc/design_notes.md records the design failures met so far with their causes and fixes.

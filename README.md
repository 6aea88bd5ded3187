# LiDAR receiver channel

This IP is one receiver channel of a 16-channel analog front end for an automotive linear-mode LiDAR sensor, built on SKY130 for 1.62 to 1.98 V and -40 to 85 C. It turns the photocurrent pulse of a 0.5 pF photodiode into a differential voltage pulse for a timing comparator. The input is a voltage-mode CMOS feedforward (VCF) transimpedance stage, ported from the 0.18 um design in "CMOS Integrated Circuits for Various Optical Applications" (section 2.2.2). The channel has no clock and no logic, and its gain pin is static.

```
                 gain_hi --------------------------------+            vbn, vbp, vcm (beta_bias)
                    |                                    |                     |
 photodiode --> [ vcf_tia ] --tia--> [ s2d_lpf ] --inp, inn--> [ gain_stage ] --> [ sf_driver ] --> outp, outn
 (iin)             fb <---'           Cc, Rb, Rs, Cs           lvt pair, tails      NMOS followers   100 fF each
                 |______________ rx_core ______________________|
```

| block | file | function |
|---|---|---|
| vcf_tia | cells/vcf_tia.spice | inverter Mp1/Mn2 closed by Rf (2.5 kOhm), feedforward device Mn3 behind Rg, current source Mp4, low-gain switch in an isolated p-well with a pfet beside it, and Mp1's filtered rail |
| s2d_lpf | cells/s2d_lpf.spice | Cc (two 22 um MIM plates) couples tia to inp, Rb (20 segments) biases inp from vcm, Rs (10 segments) and Cs low-pass inp to inn |
| rx_core | cells/rx_core.spice, layout/rx_core.py | vcf_tia and s2d_lpf, the drawn block |
| gain_stage | cells/gain_stage.spice | resistively loaded nfet_01v8_lvt pair on two tails, joined by a switch in high gain and by Rd in low gain, which degenerates the pair |
| sf_driver | cells/sf_driver.spice | NMOS source followers into the comparator's 100 fF per side |
| beta_bias | cells/beta_bias.spice | beta-multiplier reference with start-up, giving vbn, vbp and vcm |
| rx_channel | cells/rx_channel.spice, cells/rx_channel.sym | the top level, with estimated wire loads between blocks, and its xschem symbol |

The [datasheet](doc/datasheet.md) is the user guide for integrating one channel. It gives the ports, the operating conditions, every figure with its minimum, typical and maximum, the characterisation beyond the sign-off and the plots.

## Results

The table gives every row of both sign-offs, the specification's rows and the project's goals (marked project goal), with the value at tt and the worst value over the five locked corners (tt, and ss and ff at -40 and 85 C with the supply at 1.62 and 1.98 V). It is rendered from the reports of `signoff run signoff/rx_channel.toml` and `signoff run signoff/rx_core.toml`, and the line under it gives the verdict of each run. In the channel's run rx_core is simulated from its Magic extraction (capacitance only) and gain_stage, sf_driver and beta_bias from their schematics, with junction areas and estimated wire loads between blocks. The source column names the netlist of each figure, and a figure from the model comes from the command bench model of the same run.

<!-- begin channel-results -->

| figure | limit | source | tt | worst, corner |
|---|---|---|---|---|
| half-height width, 20 uA, 4 ns pulse, tt | at least 3, at most 6 ns | extracted core | 3.962 ns | 3.962 ns, tt |
| half-height width, 20 uA, 4 ns pulse | at least 3, at most 6 ns | extracted core | 3.962 ns | 3.931 ns, ss_cold |
| transimpedance, high gain, 20 MHz | at least 70 dBOhm | extracted core | 74.80 dBOhm | 72.15 dBOhm, ff_hot |
| bandwidth, high gain, upper -3 dB point against 20 MHz | at least 200 MHz | extracted core | 448.2 MHz | 382.1 MHz, ss_hot |
| bandwidth, high gain, upper -3 dB point against 20 MHz | at least 300 MHz (stretch) | extracted core | 448.2 MHz | 382.1 MHz, ss_hot |
| transimpedance, low gain, 20 MHz | at most 50 dBOhm | extracted core | 45.18 dBOhm | 46.64 dBOhm, ss_hot |
| gain step, high less low gain at 20 MHz | at least 20 dB | extracted core | 29.62 dB | 28.99 dB, ff_hot |
| low-gain pulse peak error, 500 uA, 4 ns, against the corner's low-gain transimpedance | at least -15, at most 15 % | extracted core | -2.498 % | -11.44 %, ss_cold |
| converter pole, inn over inp | at most 1 MHz | extracted core | 0.5562 MHz | 0.7359 MHz, ff_cold |
| input-referred noise, 1 MHz to 1 GHz, over the 20 MHz transimpedance | at most 250 nA rms | extracted core | 144.3 nA rms | 186.4 nA rms, ff_hot |
| peaking, high gain, largest above 20 MHz | at most 1.5 dB | extracted core | 0.01972 dB | 0.03874 dB, ss_cold |
| peaking, low gain, largest above 20 MHz | at most 1.5 dB | extracted core | 0.01014 dB | 0.01816 dB, ff_cold |
| input-stage phase margin, high gain, double injection between tia and fb | at least 50 deg | extracted core | 77.80 deg | 66.62 deg, ss_cold |
| input-stage phase margin, low gain, double injection between tia and fb | at least 50 deg | extracted core | 71.20 deg | 69.24 deg, ss_cold |
| bias reference after a supply ramp, 0 V to vdd in 10 us, over its operating point, beta_bias alone | at least 0.95, at most 1.05 | schematic | 1.000 | 1.0000, ss_cold |
| bias reference settling, after the ramp, within 2 %, beta_bias alone | at most 10 us | schematic | 0 us | 0 us, tt |
| gain-stage tail voltage, no input | at least 0.2 V | extracted core | 0.3751 V | 0.3101 V, ss_cold |
| power, no input, tt | at most 13 mW | extracted core | 5.367 mW | 5.367 mW, tt |
| mismatch yield, share of 30 fixed-seed samples kept, ss_cold and ss_hot | at least 0.96 | extracted core |  | 1.000, ss_cold, mean of 30 samples |
| model's transimpedance less the transistors', high gain, 20 MHz | at least -1, at most 1 dB | model | 0.01743 dB | 0.02030 dB, ss_cold |
| dynamic range, 10 % error current over rms input noise, times the gain ratio | at least 5000 (stretch) | model | 24,704 | 19,362, ss_hot |
| supply rejection, input-referred, 1 MHz to 1 GHz on vdd, worst, over the 20 MHz transimpedance | at most 60 uA/V (project goal) | extracted core | 29.88 uA/V | 38.26 uA/V, ff_hot |
| device margin, least Vds - Vdsat of the saturated devices, no input | at least 50 mV (project goal) | extracted core | 129.0 mV | 125.3 mV, ff_hot |
| model's bandwidth less the transistors', high gain, in % of the transistors' | at least -10, at most 10 % (project goal) | model | 0.3223 % | 1.376 %, ss_cold |
| gain change, into 2 mV, gain_hi toggled each way while idle, worse edge | at most 1 us (project goal) | extracted core | 0.2153 us | 0.2597 us, ss_cold |
| gain change, into 10 mV, gain_hi toggled each way while idle, worse edge | at most 10 ns (project goal) | extracted core | 3.783 ns | 6.511 ns, ss_cold |
| channel start-up, supply ramps of 1 and 10 us, from 1.62 V until the outputs stay within 5 mV | at most 10 us (project goal) | extracted core | 6.742 us | 8.901 us, ss_hot |
| converter pole, core alone, rx_core loaded by gain_stage | at most 1 MHz | extracted core | 0.5636 MHz | 0.7469 MHz, ff_cold |
| transimpedance, low gain, 20 MHz, fs, 1.62 V, -40 C | at most 50 dBOhm (project goal) | extracted core |  | 46.11 dBOhm, fs_cold |
| low-gain pulse peak error, 500 uA, 4 ns, fs, 1.62 V, -40 C | at least -15, at most 15 % (project goal) | extracted core |  | -3.887 %, fs_cold |

The drawn core's area is 8,034 um2.

_Generated by scripts/render_results.py from the report of `signoff run signoff/rx_channel.toml` (SIGNOFF PASS) and the report of `signoff run signoff/rx_core.toml` (SIGNOFF PASS) and the report of `signoff run signoff/rx_channel_mended.toml` (SIGNOFF PASS) at commit 8bbecfb._

<!-- end channel-results -->

## Layout

![rx_core layout](doc/rx_core_layout.png)

rx_core is drawn by one klayout.db script, layout/rx_core.py, which `make layout` runs into build/gds/rx_core.gds. The GDS is never committed. The picture above is generated from it by scripts/layout_png.py (`make layout-png`), and the core's area is given under the results. The input stage sits in the upper left, with the low-gain switch in its deep n-well ring and the pfet below it, Rf_lg and Mp1's filter resistors near it, the MOS rows in the middle with Rg to the right of the NMOS row, and Rf on the right. iin, tia and fb leave on the left edge, where tia and fb meet outside the core, so that the loop through Rf_lg stays short. The converter's resistor bank and its four MIM plates take the right part. The 24 pF MOS capacitor of Mp1's rail runs along the bottom, under a met2 shield on vss that also lies under the plates.

| row | pattern, left to right | reason |
|---|---|---|
| NMOS | dummy, Mn2, Mn2, Mn3, Mn3, Mn2, Mn2, dummy | Mn2 and Mn3 share one centroid, so a gradient along the row moves their current ratio by second order only |
| PMOS | dummy, Mp4 x4, Mp1 x8, Mp4 x4, dummy | Mp1 (lvt) sits in its own n-well on the filtered rail between the halves of Mp4, with the same centroid |

Each finger is 5 um (NMOS), 6 um (Mp1) or 7.5 um (Mp4) wide, and the dummies are tied to their rails. The long resistors are straight res_high_po segments joined in met1, and the schematic lists the same segments. Every port is pinned in met2 on the core's boundary, with vdd and vss as full-width rails along the top and bottom edges, so that the core can abut the gain stage and be stacked. The datasheet gives the pin table.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which is not part of this repository. Each configuration below is signed off with `signoff run`, and CI runs all three.

| configuration | what it holds |
|---|---|
| signoff/rx_channel.toml | every bench at the five locked corners, against the specification's limits in the locked signoff/rx_channel.limits.toml, and the project's goals supply_rejection (psrr), device_margin (op), model_bandwidth (model), mode_change and mode_change_glitch (mode_change), and channel_startup (channel_startup) |
| signoff/rx_core.toml | the drawn core, with DRC in KLayout's deck and Magic's full rules, LVS, extraction and core_converter_pole, against the locked signoff/rx_core.limits.toml |
| signoff/rx_channel_mended.toml | the low-gain rows (ac and pulse_lg) at fs_cold, where the low-gain path was mended |

The channel's and the core's configurations list planted faults, which the faults check applies to copies of the project. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN would mean that everything that failed is listed in signoff/pending, which also lists what stays open beyond the rows, each with its best figure.

## Getting started

On a fresh machine, two commands install what is missing and run the work:

```
make main    # draws the core into build/gds/rx_core.gds, then simulates the channel's pulse and AC responses at typical
make test    # runs the project's tests
```

The tests include a netlist of the channel's xschem symbol, so they need xschem and the PDK's xschemrc under $PDK_ROOT. `make layout` runs layout/rx_core.py with the first of $PYTHON_EXE and python3 that has the klayout module, and installs klayout into build/venv if neither has it. While you design, `signoff sim signoff/rx_channel.toml BENCH --corner tt` runs one bench at one corner, and `--schematic` runs it on the core's schematic instead of its extraction.

| target | what it runs |
|---|---|
| `make signoff` | draws the core, runs every sign-off configuration, and prints the open items |
| `make docs` | renders the results tables of this README and of the datasheet from the last sign-off reports and the characterisation outputs, and fails if any of them is missing |
| `make docs-check` | renders the same tables into build/docs-check/ and compares them with the committed documents (see documents below) |
| `make idle`, `make lg-range`, `make channel-startup` | the idle levels, the low-gain input range and the channel's start-up after supply ramps, at every corner (`make integration` runs all three); `make channel-startup` runs the channel_startup bench of the sign-off one corner at a time into build/channel_startup/, so that the logs of the last sign-off are kept |
| `make overload` | the recovery from a 1 mA pulse at every corner |
| `make linearity` | high-gain pulses from 1 uA to 2 mA at every corner, and the current at which the peak falls 10 % below the 20 MHz transimpedance times the current |
| `make schematic-noise` | the noise bench on the schematic at every corner |
| `make psrr` | the supply-rejection bench of the sign-off at every corner |
| `make noise-breakdown` | the schematic's noise grouped into the design review's budget lines at tt and ss_hot |
| `make op` | the device-margin bench at the five sign-off corners and the ten crossed corners of benches/crossed.toml, with its tables written into the design notes |
| `make crossed` | each block's benches at the crossed corners, listing every row that is not met there |
| `make rc` | the low-gain rows with the core's wire resistance extracted (benches/rc.toml) |
| `make switch-load` | the high-gain bandwidth at typical with and without the low-gain switch, on the schematic |
| `make pins` | the core's pin table |
| `make datasheet` | the waveform benches of benches/characterisation.toml and two mismatch runs, drawn into doc/plots/, and the layout picture |
| `make layout-png` | the layout picture |

The characterisation targets run benches of benches/characterisation.toml outside the sign-off, on the extracted core unless stated. All but `make linearity` call `signoff sim` once for each corner and keep the output in build/characterisation/, and the design notes describe their decks.

## Benches

Each bench is a plain ngspice deck in benches/. It drives iin from a photodiode fixture (a current source with 0.5 pF across it and 20 Ohm in series, 0.5 ns edges), ties gain_hi through 1 kOhm and loads each output with 100 fF. The measurements that the benches share are ngspice control scripts in benches/meas/, and each has known-answer cases in tests/cases/.

| bench | figures |
|---|---|
| ac | tz_hg_dbohm, bw_hg_mhz, peaking_hg_db, tz_lg_dbohm, peaking_lg_db, gain_step_db, s2d_pole_mhz, and the stage gains gain_stage_hg, gain_stage_lg, follower_gain |
| noise | in_rms_na, the output noise from 1 MHz to 1 GHz over the 20 MHz transimpedance |
| loop | pm_hg_deg, pm_lg_deg, by double injection between tia and fb |
| pulse_hg | width_ns, peak_mv, and overshoot_pct, undershoot_mv and tia_overshoot_pct against the level at 9 ns |
| pulse_lg | peak_error_pct |
| idle | power_mw, tail_v, tia_v, vcm_v, and iin_v, supply_ma and out_cm_v for the idle levels (also characterisation) |
| startup | iref_ratio, settle_us |
| mode_change | settle_10mv_ns and settle_2mv_us, the longer of the two edges' settling into 10 mV and 2 mV of the new mode's level after gain_hi is toggled each way while idle, with each edge's glitch |
| mismatch | ok, tz_dbohm, offset_mv |
| model | a command bench (python -m model.bench) that simulates each block alone, takes the input stage from its operating point, builds the model and prints tz_error_db, bw_error_pct and dynamic_range with the model's other figures |
| op | margin_mv, the least Vds - Vdsat of the devices meant to be saturated after a settled transient with no input (scripts/device_margins.py names the device), with out_cm_v and swing_mv |
| core | s2d_pole_mhz of rx_core alone, loaded by gain_stage and biased by beta_bias (signoff/rx_core.toml) |
| psrr | input-referred supply rejection at 1 MHz, 10 MHz, 100 MHz and 1 GHz and its worst value over that band, the input stage's supply gain, and the ripple that equals the rms input noise |
| mode_change | to_low_glitch_mv and to_high_glitch_mv, the largest excursion of outp - outn from the new mode's level after gain_hi falls and rises while idle, with its sign, the times into 10 mV (to_low_10mv_ns, to_high_10mv_ns) and into 2 mV (to_low_2mv_us, to_high_2mv_us), and settle_10mv_ns and settle_2mv_us, the slower edge |
| channel_startup | ramp_1us_cm_us, ramp_1us_diff_us, ramp_10us_cm_us and ramp_10us_diff_us, the times from the supply's 1.62 V until the output common mode and the differential output stay within 5 mV of their values at the end of the run, after supply ramps of 1 us and 10 us, and startup_us, the longest of the four |
| overload | recovery_ns into 5 mV of the idle level after a 1 mA pulse, with the output peak, the tia excursion, and inp - inn and the output at 300 ns (characterisation) |
| lg_range | lg_range_ua, the largest low-gain 4 ns pulse whose peak stays within 15 % of the low-gain transimpedance times the current (characterisation) |
| schematic_noise | the noise bench under another name, run with --schematic at every corner (characterisation) |
| noise_breakdown | each device's integrated output noise, written to contributions.txt for scripts/noise_breakdown.py (characterisation) |

Note that ngspice 45 reports onoise_total as an rms voltage, and as a power only when sqrnoise is set. The noise measurement handles both, so the figure is always the square root of the integrated output noise power over the transimpedance.

## Documents

The tables between the marker lines `<!-- begin NAME -->` and `<!-- end NAME -->` of this README and of the datasheet are rendered by scripts/render_results.py, and the line under each table names the run and the commit that it was rendered from. After the circuit changes, run both sign-offs and the characterisation targets, then `make docs`, and commit the documents.

CI keeps the committed tables true. After the sign-off it runs the characterisation targets that the documents are rendered from (`scripts/render_results.py --targets` lists them), then `make docs-check`, which renders every table into build/docs-check/ and compares it with the committed one. The check fails on a table, row, column or figure that is missing on either side, on a text cell that differs, and on a figure that differs by more than the rule below. It prints every difference with its document, table, row and column before it fails. In the line under a table the commit is left out, and the run and its verdict are compared as text.

A committed figure agrees with its rendering when the two differ by at most 0.5 % of the rendered figure or by one unit of the last digit that either of them prints, whichever is larger. A figure printed as 0 may therefore differ by 1, and one printed as 0.00 by 0.01.

The characterisation adds about 7.5 minutes to CI, and the check about a second. The times below come from one run of .ci/run in a fresh clone with an empty HOME, on an 8-core machine, as .ci/run prints them. Each characterisation target runs its corners at once, and `make linearity` runs five corners on five cores. The whole of .ci/run took 11 minutes there, so the set-up, the tests and the three sign-offs took the other 3.5.

| target | time (s) |
|---|---|
| `make schematic-noise` | 2 |
| `make idle` | 7 |
| `make linearity` | 247 |
| `make lg-range` | 170 |
| `make overload` | 15 |
| `make docs-check` | 0 |

The [design review of the channel plan](doc/design_review.rst) keeps each finding with the run that covers it, and the [design notes](doc/design_notes.md) record the design failures met so far with their causes and fixes.

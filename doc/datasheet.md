# LiDAR receiver channel

The receiver channel turns the photocurrent pulse of a 0.5 pF photodiode into a differential voltage pulse for a timing comparator. It is one of the 16 channels of the analog front end of a linear-mode LiDAR sensor, on SKY130, for a supply of 1.62 to 1.98 V and -40 to 85 C. A voltage-mode CMOS feedforward (VCF) input stage converts the current to a voltage. An RC single-to-differential converter, a resistively loaded lvt pair and two source followers then drive the comparator's 100 fF per side. A beta-multiplier reference biases every block. The channel has no clock and no logic, and a static pin selects one of two gains.

```
                 gain_hi --------------------------------+            vbn, vbp, vcm (beta_bias)
                    |                                    |                     |
 photodiode --> [ vcf_tia ] --tia--> [ s2d_lpf ] --inp, inn--> [ gain_stage ] --> [ sf_driver ] --> outp, outn
 (iin)             fb <---'           Cc, Rb, Rs, Cs           lvt pair, tail      NMOS followers   100 fF each
                 |______________ rx_core ______________________|
```

## Ports

| port | direction | function |
|---|---|---|
| iin | input | photodiode cathode; photocurrent flows out of iin |
| gain_hi | input | gain select, held static during a measurement; vdd selects high gain, vss low gain |
| outp, outn | output | differential output; outp - outn rises with light |
| vdd, vss | supply | 1.62 to 1.98 V |

## Pins of the drawn core

The drawn core, rx_core, carries every port on its boundary in met2, so that it can abut the gain stage on its right and be stacked with other channels above and below. vdd and vss run as full-width rails along the top and bottom edges, and iin enters from the left, the photodiode's side. tia and fb sit beside iin on the left edge, and the channel joins them there, outside the core, so that the low-gain feedback loop stays a few ohms long. You must make that join when you place rx_core in a channel of your own, with a short, wide wire, because the core holds no connection between them. Without it Rf hangs from iin with nothing at its far end, the inverter runs open loop, tia sits at a rail and the channel has no useful gain. The pin table marks both pins. inp, inn, gain_hi, vbp and vcm leave on the right edge toward the gain stage and the bias. Offsets run from the lower-left corner. Stack cores by their rails, and never mirror one about its left edge, because iin, tia and fb would then meet those of its neighbour.

<!-- begin pins -->
<!-- end pins -->

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| photodiode | 0.5 pF, with 20 ohm in series, edges of 0.5 ns or slower |
| output load | 100 fF on each output, to vss |
| gain_hi | held at vdd or vss; the benches drive it through 1 kOhm |

## Gain modes

gain_hi selects the gain before a measurement. In high gain the input stage is closed by Rf (2.5 kOhm) alone. In low gain an nfet_01v8_lvt switch in an isolated p-well and a pfet beside it put Rf_lg in parallel with Rf, and a switch between the gain stage's two tails opens, so that a resistor between them degenerates the pair. Neither the supply filter of Mp1 nor the gain stage's loads change between the gains, so the idle levels of tia and of the outputs are the same in both.

| gain_hi | mode | use |
|---|---|---|
| vdd | high gain | weak returns, up to the current at which the peak compresses by 10 % (see high-gain linearity) |
| vss | low gain | strong returns, up to the low-gain input range |

A change of gain throws a glitch at the output, so you must blank the comparator for the settling time given under gain changes.

## Electrical characteristics

High gain unless stated, photodiode fixture at iin, 100 fF on each output. Min and max are taken over the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), and typ is tt. A row judged at fewer corners shows only the values it has.

Every figure names its source and the run that made it.

| source | netlist | run |
|---|---|---|
| extracted core | rx_core from its Magic extraction (capacitance only), the other blocks from their schematics with junction areas and estimated wire loads | `signoff run signoff/rx_channel.toml`, or the make target that a section names |
| schematic | every block that the bench uses from its schematic | the start-up bench of `signoff run signoff/rx_channel.toml`, which runs beta_bias alone, or a make target that runs `signoff sim` with `--schematic` |
| model | the numpy and scipy model, from block runs at the same corner | bench model of `signoff run signoff/rx_channel.toml` |

Note that the sign-off command labels every row of the channel "met on the schematic" and lists its netlist as schematic, although every bench that uses rx_core simulates its Magic extraction. The label is the command's own wording. The source column says which netlist each figure came from.

<!-- begin characteristics -->

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| half-height width | 20 uA, 4 ns pulse | 3.956 | 3.975 | 3.983 | ns | extracted core |
| pulse peak | 20 uA, 4 ns pulse | 82.79 | 113.4 | 146.5 | mV | extracted core |
| pulse overshoot | 20 uA, 4 ns, over the level at 9 ns | 1.467 | 2.571 | 4.819 | % | extracted core |
| pulse undershoot | 20 uA, 4 ns, below idle after the pulse | 2.759 | 4.343 | 8.440 | mV | extracted core |
| transimpedance, high gain | 20 MHz | 72.38 | 75.00 | 77.06 | dBOhm | extracted core |
| bandwidth, high gain | upper -3 dB point against 20 MHz | 400.6 | 464.2 | 470.8 | MHz | extracted core |
| transimpedance, low gain | 20 MHz | 42.67 | 45.59 | 48.03 | dBOhm | extracted core |
| gain step | high less low gain at 20 MHz | 28.28 | 29.41 | 29.71 | dB | extracted core |
| bandwidth, low gain | upper -3 dB point against 20 MHz | 1,186 | 1,571 | 2,037 | MHz | extracted core |
| low-gain pulse peak error | 500 uA, 4 ns, against the corner's low-gain transimpedance | -12.32 | -1.201 | 0.4052 | % | extracted core |
| converter pole | inn over inp | 0.4353 | 0.5592 | 0.7400 | MHz | extracted core |
| gain stage, high gain | 20 MHz | 2.866 | 3.227 | 3.709 |  | extracted core |
| gain stage, low gain | 20 MHz | 1.253 | 1.413 | 1.637 |  | extracted core |
| followers | 20 MHz | 0.7868 | 0.8644 | 0.8863 |  | extracted core |
| follower pole | into 100 fF | 4,511 | 6,437 | 9,092 | MHz | model |
| input-referred noise | 1 MHz to 1 GHz, over the 20 MHz transimpedance | 114.2 | 141.9 | 182.5 | nA rms | extracted core |
| peaking, high gain | largest above 20 MHz | 0.007560 | 0.01529 | 0.02140 | dB | extracted core |
| peaking, low gain | largest above 20 MHz | 0.02711 | 0.03898 | 0.05040 | dB | extracted core |
| input-stage phase margin, high gain | double injection between tia and fb | 72.37 | 85.21 | 96.92 | deg | extracted core |
| input-stage phase margin, low gain | double injection between tia and fb | 71.59 | 74.06 | 84.18 | deg | extracted core |
| bias reference after a supply ramp | 0 V to vdd in 10 us, over its operating point, beta_bias alone | 1.000 | 1.000 | 1.000 |  | schematic |
| bias reference settling | after the ramp, within 2 %, beta_bias alone | 0 | 0 | 0 | us | schematic |
| gain-stage tail voltage | no input | 0.3158 | 0.3779 | 0.4453 | V | extracted core |
| power | no input, tt |  | 5.809 |  | mW | extracted core |
| mismatch yield | share of 30 fixed-seed samples kept, ss_cold and ss_hot | 1.000 |  | 1.000 |  | extracted core |
| output offset sigma | 30 fixed-seed samples, ss_cold and ss_hot | 6.080 |  | 7.077 | mV | extracted core |
| model's transimpedance less the transistors' | high gain, 20 MHz | 0.004998 | 0.005828 | 0.008337 | dB | model |
| dynamic range | 10 % error current over rms input noise, times the gain ratio | 13,686 | 21,592 | 27,636 |  | model |

_Generated by scripts/render_results.py from the report and bench logs of `signoff run signoff/rx_channel.toml` (SIGNOFF PASS) at commit 905e22a._

<!-- end characteristics -->

The specification states power at tt alone. The supply current at every corner is given under idle levels.

The specification states the noise limit on the schematic, which `make schematic-noise` runs at every corner.

<!-- begin schematic-noise -->

| corner | input-referred noise, schematic (nA rms) |
|---|---|
| tt | 151.0 |
| ss_cold | 126.3 |
| ss_hot | 146.5 |
| ff_cold | 148.8 |
| ff_hot | 187.1 |

_Generated by scripts/render_results.py from the output of `make schematic-noise` (benches/characterisation.toml, schematic) at commit 905e22a._

<!-- end schematic-noise -->

### Mismatch

The mismatch bench runs 30 fixed-seed samples at ss_cold and at ss_hot, in high gain, with no trim. A sample is kept when its transimpedance is 67 dBOhm or more and its output offset 50 mV or less. The offset sigma is the sample standard deviation of the 30 output offsets.

<!-- begin mismatch -->

| corner | samples kept | lowest transimpedance (dBOhm) | largest offset (mV) | offset sigma (mV) | model's offset sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | 30 of 30 | 76.71 | 19.75 | 7.08 | 6.69 |
| ss_hot | 30 of 30 | 75.55 | 17.13 | 6.08 | 5.75 |

_Generated by scripts/render_results.py from the bench logs of `signoff run signoff/rx_channel.toml` (SIGNOFF PASS) at commit 905e22a._

<!-- end mismatch -->

The converter takes inp and inn from vcm through resistors that carry no DC current, so the offset comes from the gain stage and the followers alone.

![Mismatch histogram](plots/mismatch.png)

### Device margins

The op bench settles the channel for 3 us with no light in high gain and reads Vds and Vdsat of every device meant to be saturated, on the extracted core. A device is counted when it amplifies, mirrors or biases. Switches, dummies, the MOS capacitor, the start-up devices and the level shift xm12 of beta_bias are left out, because they run in triode or off by design. The differential swing is twice the lower follower sink's margin, which is how far outn can fall in a pulse before its sink leaves saturation.

<!-- begin margins -->
<!-- end margins -->

## Idle levels

`make idle` settles the channel with no light in high gain and reads the levels at the end of a 3 us transient, on the extracted core.

<!-- begin idle -->

| corner | iin (V) | tia (V) | vcm (V) | output common mode (V) | supply current (mA) |
|---|---|---|---|---|---|
| tt | 0.934 | 0.934 | 1.140 | 0.517 | 3.23 |
| ss_cold | 0.882 | 0.882 | 1.079 | 0.362 | 1.77 |
| ss_hot | 0.901 | 0.901 | 1.198 | 0.275 | 2.46 |
| ff_cold | 0.942 | 0.942 | 1.075 | 0.794 | 4.65 |
| ff_hot | 0.993 | 0.993 | 1.223 | 0.677 | 5.09 |

_Generated by scripts/render_results.py from the output of `make idle` (benches/characterisation.toml, extracted core) at commit 905e22a._

<!-- end idle -->

iin sits at the input stage's trip point, because no DC current flows in Rf. The photodiode's reverse bias is therefore its anode voltage below the iin level of the table, and you must choose the anode bias for the lowest level. The output common mode is the level at outp and outn, and the comparator that takes this output must accept an input as low as its minimum.

## Start-up

The channel_startup bench of `signoff run signoff/rx_channel.toml` ramps the channel's supply from 0 V to vdd, once over 1 us and once over 10 us, with no light and gain_hi following the supply through its 1 kOhm, on the extracted core. For each ramp two times are measured, one for the output common mode (outp + outn)/2 and one for the differential output outp - outn, from the moment the supply reaches 1.62 V until the signal stays within 5 mV of its value at the end of the run, 20 us after the ramp ends. A signal still outside its band 15 us after the ramp ends gives no time, and the row fails. The start-up time is the longest of the four, and the project's own row channel_startup holds it to 10 us at every corner.

<!-- begin channel-startup -->
<!-- end channel-startup -->

The bias reference alone settles well before the channel does (the start-up rows of the electrical characteristics). The channel's own time is set by the slow nodes that follow the bias, so you must wait for the start-up time after the supply passes 1.62 V before you trust the output.

## Input range

### High-gain linearity

`make linearity` steps 4 ns pulses in high gain from 1 uA to 2 mA and finds the current at which the peak falls 10 % below the 20 MHz transimpedance times the current, on the extracted core. The model's figure from the dynamic range table is beside it.

<!-- begin linearity -->

| corner | current at -10 %, extracted core (uA) | model (uA) | model error (%) | peak error at 20 uA (%) | largest peak up to 2 mA (mV) |
|---|---|---|---|---|---|
| tt | 104.6 | 101.6 | -2.9 | +0.85 | 762 |
| ss_cold | 67.5 | 66.7 | -1.2 | +2.74 | 600 |
| ss_hot | 75.0 | 69.6 | -7.2 | +1.77 | 609 |
| ff_cold | 110.3 | 108.4 | -1.7 | -0.54 | 662 |
| ff_hot | 162.9 | 162.5 | -0.3 | -0.46 | 882 |

_Generated by scripts/render_results.py from the runs of `make linearity` and the model's bench logs of `signoff run signoff/rx_channel.toml` at commit 905e22a._

<!-- end linearity -->

The slow corners compress first, where the sink of outn's follower leaves saturation (design notes, section "Follower sink headroom"). A model error below zero means that the model's dynamic range is a conservative figure.

### Low-gain input range

`make lg-range` steps 4 ns pulses in low gain from 50 uA to 5 mA and compares each peak with the corner's 20 MHz low-gain transimpedance times the current, as the low-gain pulse row does at 500 uA. The low-gain input range is the largest current whose peak stays within 15 % of that product. It is read where the peak error first passes 15 % on the way up, interpolated linearly between the two steps around that point, on the extracted core.

<!-- begin lg-range -->

| corner | largest current within 15 % (uA) |
|---|---|
| tt | 1,523 |
| ss_cold | 566 |
| ss_hot | 1,021 |
| ff_cold | 1,658 |
| ff_hot | 2,641 |

_Generated by scripts/render_results.py from the output of `make lg-range` (benches/characterisation.toml, extracted core) at commit 905e22a._

<!-- end lg-range -->

Above the range the peak compresses further, so a larger return reads low by more than 15 % and must not be used for its amplitude.

## Gain changes

The mode_change bench of `signoff run signoff/rx_channel.toml` holds the channel idle and drives gain_hi through the fixture's 1 kOhm with 0.5 ns edges, from high to low gain at 0.5 us and back at 3.5 us, on the extracted core. Each mode's level is read at the end of its 3 us window. For each edge the table gives the largest excursion of outp - outn from the new mode's level, with its sign, and the times from the middle of the edge until the output stays within 10 mV and within 2 mV of that level. The project's own rows hold the slower edge to 10 ns into 10 mV (mode_change_glitch) and to 1 us into 2 mV (mode_change).

<!-- begin mode-change -->
<!-- end mode-change -->

The return to high gain throws the larger glitch. You must blank the comparator after every change of gain_hi for the 10 mV settling time of the table, and change the gain only between returns.

## Supply rejection

The input stage's output follows vdd, because the trip point of an inverter moves with its supply. Mp1 therefore runs from a local rail behind a 100 ohm, 24 pF low-pass near 66 MHz, and 0.3 of Cs returns to that rail, so that inn carries the rail's ripple as tia does and it cancels in inp - inn below the filter's pole. Above the pole the filter holds the rail itself. The rail keeps its filter in both gains, because a bypass that closed in low gain stepped the rail's level on every change of gain_hi and left a differential tail of several microseconds at the output.

The rail sits below vdd by Mp1's current times the filter's resistance. That resistance also degenerates Mp1 below the filter's pole, which lowers gm1 and with it the input stage's loop gain. The table gives the rail's drop (op bench), the resistance and gm1 without and with the rail (model bench), Mp1's current as the drop over the resistance, and the high-gain phase margin (loop bench) and the 20 uA pulse's overshoot and undershoot (pulse_hg bench) that follow, all from the sign-off run on the extracted core. The slow corners pay the most in phase margin and overshoot. Before the filter the sign-off read 72.4 deg of high-gain phase margin at ss_cold, and the 20 uA pulse overshot by 4.8 % and undershot by 8.4 mV at most over the corners (`signoff run signoff/rx_channel.toml` at commit 905e22a, extracted core).

<!-- begin filter-cost -->
<!-- end filter-cost -->

The psrr bench of the sign-off puts 1 V of AC on vdd with no light in high gain, sweeps 1 MHz to 1 GHz, and divides the differential output by the 20 MHz transimpedance, on the extracted core. This refers the ripple to the input as the noise row refers the output noise. The goal of the project's own is 60 uA/V or less at every corner. tia/vdd is the input stage's own supply gain, and the last column is the amplitude of a sine on vdd whose input-referred amplitude at the worst frequency equals the rms input noise.

<!-- begin supply-rejection -->
<!-- end supply-rejection -->

A ripple of v volts on vdd acts as an input current of v times the figure in the table. Compare it with the input-referred noise to choose your decoupling.

## Overload recovery

`make overload` drives a 1 mA, 4 ns pulse in high gain, about ten times the current at which the peak compresses by 10 % at tt, and times the output from the middle of the falling edge until it stays within 5 mV of its idle level, on the extracted core. It also prints inp - inn and the output at 300 ns, against their idle levels.

<!-- begin overload -->

| corner | recovery (ns) | output peak (mV) | undershoot (mV) | tia excursion (mV) | inp - inn at 300 ns (mV) | output at 300 ns (mV) |
|---|---|---|---|---|---|---|
| tt | 472 | 742 | 196 | 825 | -5.2 | -14.5 |
| ss_cold | 543 | 585 | 328 | 699 | -5.3 | -16.8 |
| ss_hot | 513 | 609 | 187 | 676 | -5.3 | -13.5 |
| ff_cold | 403 | 655 | 118 | 998 | -4.2 | -12.3 |
| ff_hot | 394 | 843 | 99 | 940 | -4.3 | -10.8 |

_Generated by scripts/render_results.py from the output of `make overload` (benches/characterisation.toml, extracted core) at commit 905e22a._

<!-- end overload -->

The input stage recovers within a few nanoseconds. The slow tail is the converter's stored charge. During the pulse inp charges Cs through Rs, so inp - inn is still negative at 300 ns. After an overload, allow the longest recovery of the table before you trust a return of a few millivolts.

## Model

The channel model predicts the channel from its blocks. The command bench model simulates each block alone at the corner, loaded by its next stage and biased from levels that beta_bias gives at that corner. The input stage is taken from its operating point: a settled transient of the core with no light lists every finger of the extracted core, and the model sums gm, gds and the device capacitances of Mp1, Mn2, Mn3 and Mp4 by role. Rf, Rf_lg and Rg are read at the corner's temperature, the switch's Ron from its gds in low gain, and the rail's resistance and capacitance from the same run. No parameter of the input stage is fitted to an AC response. The converter, the gain stage and the followers take their gains and poles from their own block runs. Noise is each block's own .noise density carried through the gains that follow it, offset is the sigma of 30 mismatched copies of each block, and the pulse peak comes from each block's linear response followed by its measured DC transfer.

The input stage follows the VCF expression. Its mid-band transimpedance is

    Tz = (1 - gm Rf) / (gm + 1/Rout),   gm = gm1' + gm2 + gm3,   gm1' = gm1 / (1 + (gm1 + gds1) Z_rail)

where Z_rail is the local rail's impedance, which degenerates Mp1 below the filter's pole. The model extends the expression with the capacitances at iin and tia, the capacitance across Rf and the lag of Mn3 behind Rg, which set its bandwidth. The bench also runs the whole channel and prints tz_error_db, the model's high-gain transimpedance at 20 MHz less the transistors', and bw_error_pct, the model's bandwidth less the transistors' in % of theirs.

<!-- begin model -->

| corner | model Tz (dBOhm) | transistors (dBOhm) | error (dB) | low-gain error (dB) | model bandwidth (MHz) | transistors (MHz) | bandwidth error (%) | model noise (nA) | transistors (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 75.004 | 74.998 | +0.006 | -0.028 | 456.7 | 464.2 | -1.62 | 139.0 | 141.9 |
| ss_cold | 77.070 | 77.062 | +0.008 | -0.025 | 465.4 | 442.6 | +5.16 | 111.7 | 114.2 |
| ss_hot | 75.745 | 75.737 | +0.008 | -0.023 | 419.2 | 400.6 | +4.66 | 131.8 | 134.6 |
| ff_cold | 73.382 | 73.377 | +0.005 | -0.035 | 448.0 | 470.8 | -4.83 | 142.0 | 144.4 |
| ff_hot | 72.385 | 72.379 | +0.006 | -0.029 | 403.4 | 424.1 | -4.89 | 179.8 | 182.5 |

Over the corners the model's largest difference from the transistors is +0.008 dB of transimpedance at ss_cold, +5.16 % of bandwidth at ss_cold and -2.9 nA of noise at tt.

_Generated by scripts/render_results.py from the bench logs of `signoff run signoff/rx_channel.toml` (SIGNOFF PASS) at commit 905e22a._

<!-- end model -->

The specification holds the model to within 1 dB of the transistors on mid-band transimpedance, and the project's own row holds its bandwidth to within 10 %. The input stage's own bandwidth is compared with the transistor core loaded as in the channel. The model's noise leaves out the bias network, whose share the design notes give (section "Noise breakdown"), and it carries the gain stage and the followers as single poles.

To run the model at one corner, use `signoff sim signoff/rx_channel.toml model --corner tt`.

### Dynamic range

Dynamic range is the largest high-gain pulse current, where the peak of a 4 ns pulse falls 10 % below the 20 MHz transimpedance times the current, over the rms input noise, times the high-gain to low-gain ratio of the transistor channel at 20 MHz. The stretch goal is 5,000 at every corner.

<!-- begin dynamic-range -->

| corner | current at 10 % error, model (uA) | rms input noise, model (nA) | gain ratio, transistors (dB) | dynamic range |
|---|---|---|---|---|
| tt | 101.6 | 139.0 | 29.41 | 21,592 |
| ss_cold | 66.7 | 111.7 | 29.03 | 16,886 |
| ss_hot | 69.6 | 131.8 | 28.28 | 13,686 |
| ff_cold | 108.4 | 142.0 | 29.12 | 21,800 |
| ff_hot | 162.5 | 179.8 | 29.71 | 27,636 |

_Generated by scripts/render_results.py from the bench logs of `signoff run signoff/rx_channel.toml` (SIGNOFF PASS) at commit 905e22a._

<!-- end dynamic-range -->

## Plots

Each plot is drawn from simulation on the extracted core, and `make datasheet` draws them again.

![AC response](plots/ac_response.png)

![High-gain pulse](plots/pulse_high_gain.png)

![Low-gain pulse](plots/pulse_low_gain.png)

![Input noise density](plots/input_noise.png)

![Peak against current](plots/linearity.png)

![Layout](rx_core_layout.png)

`make layout-png` draws the layout picture from the GDS that `make layout` writes.

## Schematic symbol

The xschem symbol rx_channel.sym sits beside the channel's netlists in cells/, with iin and gain_hi as inputs, outp and outn as outputs and vdd and vss as supply pins. Its pins follow the order of the rx_channel subcircuit, and it is netlisted as one instance line, so your testbench must include the netlists of rx_channel and of the blocks that it calls. The project's tests netlist a schematic that places it, with the PDK's xschemrc.

## Port from the published circuit

The channel is ported from the VCF-TIA of "CMOS Integrated Circuits for Various Optical Applications", section 2.2.2, built in a 0.18 um CMOS process. That circuit has the same chain: the VCF input stage, a low-pass filter for single-to-differential conversion, a differential gain stage and an output buffer. The changes are listed below, with the findings of the design review of the channel plan that drove them.

| change | reason |
|---|---|
| Mp1 is a pfet_01v8_lvt at L = 0.35 um, the shortest modelled | keeps Vsg overdrive at ss_cold and 1.62 V |
| Cc couples tia to the pair, and Rb biases both pair inputs from vcm, a replica Vgs plus an IR drop | the review found no DC window between the inverter's trip point and the pair's tail, which fell under its 0.2 V limit at ss_cold |
| low gain is budgeted with the full VCF expression at Rf_eff of 270 to 389 ohm, and the gain-stage pair is degenerated | the review found that Rf alone near 100 ohm made the low-gain transimpedance change sign between corners |
| two gains from one nfet switch in an isolated p-well over deep n-well, with a pfet beside it, in place of four NMOS switches with series resistors | the review found that a switch with its body at vss had kilohms of Ron at mid-rail at ss_cold, and that one sized for low Ron loaded iin and tia with too much capacitance; the pfet carries the low-gain path where the trip point sits high, at fs and 1.62 V; the automatic gain control loop comes later |
| Mp1 runs from a filtered local rail, and 0.3 of Cs returns to that rail | the inverter's output follows its supply, and supply ripple up to 1 GHz reached the input at up to 392 uA/V; the second review found that neither the filter nor the Cs share reaches the project's 60 uA/V alone |
| the noise bench divides rms output noise by the 20 MHz transimpedance | the review found that ngspice's input noise, which divides by the transimpedance at each frequency, would overstate the specification's figure |
| Rf of 2.5 kOhm with a gain stage of about 3.2 | the review found the high-gain transimpedance under the plan's floor at ff_cold with a lower Rf |
| source followers into 100 fF replace the 50 ohm output buffer | the load is an on-chip comparator, not a measurement instrument |
| the pair runs at W/L of 20 | the review found that a weak-inversion pair would compress early and cut the dynamic range under its goal |
| a beta-multiplier reference with start-up gives every bias | the channel biases itself, and vcm tracks the pair's Vgs over process and temperature |

One finding of the first review is still open. The per-device noise budget misses its 20 % band on the input devices (Mp1, Mn2, Mn3 and Mp4 together), although the total stays under the 250 nA limit. The findings of the later reviews on the automatic gain control loop and the array stay open until those are built. The design review of the channel plan gives every finding in full.

## Integration

- Bias the photodiode's anode for the lowest iin level under idle levels.
- Tie gain_hi to vdd or vss, or drive it from static logic, and blank the comparator after each change as gain changes describe.
- Keep outp and outn loads near 100 fF each. A larger load lowers the followers' pole (electrical characteristics), and the comparator must accept the lowest output common mode under idle levels.
- If you place rx_core in a channel of your own, join its tia and fb pins with a short, wide wire (pins of the drawn core).
- Wait for the start-up time after the supply passes 1.62 V.
- Decouple vdd as supply rejection describes.
- After a high-gain overload, allow the longest recovery under overload recovery.

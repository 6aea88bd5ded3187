# Design notes

Each note records a design failure met while the channel was built and its core drawn, with its cause and fix. Unless a note names another source, figures before the layout section come from the schematic, and figures in the layout section from the extracted core. Where a note says "stand-in bias", the run was a `signoff sim` of the named bench on a copy of the project whose beta_bias was replaced by ideal current sources, before the real bias block existed. Those copies are not kept.

## Low-gain switch well bridged Rf

With its p-well tied to its source in both states, the switch's drain junction sat across Rf while the switch was open. The input stage alone lost half its high-gain bandwidth (1.04 GHz without the switch, 0.54 GHz with it, tt, plain ngspice on vcf_tia with an ideal bias). The well is now tied to its source only while the switch is closed and to vss while it is open, through two small switches. At the channel level `make switch-load` read 2.8 % of high-gain bandwidth lost with the estimated wire loads of that time. Without them the switch devices raised the bandwidth by up to 5.6 % (see "Switch loading on the schematic" and "Switch loading with the degenerated pair").

## Kit model of the deep n-well junction

The kit's pw2dn parasitic diode, given its area in um2, drew microamps of reverse current at 0.9 V and pulled 40 uA through Rf, so tia sat 0.1 V above iin. Its junction is carried instead as an estimated 90 fF on the switch's well, with the other wire loads of vcf_tia, until the core is drawn and extracted.

## Switch Ron moved with the pulse

With the switch at the fb end of Rf_lg, its source rose with the 500 uA pulse and Ron tripled at ss_hot, so the low-gain peak read +20 % at ss_cold and +27 % at ss_hot (pulse_lg, stand-in bias). Moved to the iin end, its Vgs grew instead, and the peak read -24 % at ss_cold. Rf_lg is now split, with 100 ohm between the switch and iin. That part lifts the switch's source by about as much as iin falls during the pulse, and the input stage's own compression at ss_cold fell from 16 % to 6.5 %.

## Gain-stage pair compressed in low gain

The first pair (W 40, L 0.5, gm/Id 17 at ss_cold) compressed by 9 % with 85 mV at its inputs in low gain, and the low-gain pulse read -16 % at ss_cold (stand-in bias). The pair is now W 20, L 1, at gm/Id near 10 at ss_cold, with 2.7 kOhm loads to keep the high-gain transimpedance at 72 dBOhm or more at ff_hot. pulse_lg now reads -12.2 % at ss_cold with the real bias.

## Bandwidth cap of the gain stage

Without its capacitor across the outputs, the gain stage peaked the channel by 1.2 dB at ss_cold, and its low-gain -3 dB point at ff_cold passed the end of a 3 GHz sweep, which voided the ac run. The capacitor stays, at about 25 fF for the larger loads, and the ac bench sweeps to 10 GHz.

## vcm replica after the pair change

beta_bias first copied the old pair's density, and with the new pair the tail fell to 0.26 V at ss_cold. The replica is now W 5, L 1, a quarter of the pair at its density, and the tail reads 0.32 V at ss_cold.

## Low-gain transimpedance at ss_cold

With 2.7 kOhm loads the low-gain transimpedance reached 50.6 dBOhm at ss_cold (ac, stand-in bias). The low-gain shunts were lowered from 2.4 to 1.85 kOhm, and the row now reads 47.9 dBOhm there.

## Bench faults

- `alter vgain dc = {vdd}` has no meaning in a control block, so the ac bench failed on its converter sweep. It now reads the supply from an operating point first.
- A `save` list in the noise bench left the noise analysis with nothing to integrate. The bench saves everything.

## Follower sink headroom

At ss_cold the follower sinks carry 390 uA (508 uA at tt), and outp and outn idle at 0.36 V. The kit's model gives the sinks a Vdsat of 0.18 V there, read as `@m.xdut.xdrv.xm4.msky130_fd_pr__nfet_01v8[vdsat]` from an operating point of the deck that `signoff sim signoff/rx_channel.toml pulse_hg --corner ss_cold --schematic` writes. outn can therefore fall by about 0.185 V in a high-gain pulse before its sink leaves saturation. Copies of that deck with iamp swept at ss_cold put the lowest point of outn at that floor for an input of 55 uA, where the differential output peaks at 379 mV (`--at iamp=55u` on pulse_hg reads the same peak). Above about 100 uA outn stops between 0.07 and 0.11 V and the output peak flattens near 0.6 V. The sink comment in sf_driver gave 0.42 V of Vds before and now gives the measured figures.

| iamp | 20 uA | 50 uA | 55 uA | 60 uA | 100 uA | 200 uA | 500 uA |
|---|---|---|---|---|---|---|---|
| lowest outn | 0.286 V | 0.189 V | 0.176 V | 0.164 V | 0.111 V | 0.087 V | 0.069 V |

## High-gain pulse ringing

The high-gain pulse rings at the slow corners although the ac bench reads almost no peaking, because the later poles hide the input stage's Q in the AC response. pulse_hg now prints the overshoot of the differential output and of tia over the level they hold at 9 ns, where the photodiode's flat top ends, and the undershoot of the output below its idle level after the pulse. On the schematic with its estimated wire loads, tia overshot by 18.2 % at ss_cold and the output by 8.8 %, with 14.0 mV of undershoot. The extracted core rings less, as the table shows (`signoff run signoff/rx_channel.toml`, pulse_hg).

| corner | output overshoot | undershoot | tia overshoot |
|---|---|---|---|
| tt | 2.6 % | 4.3 mV | 3.5 % |
| ss_cold | 4.8 % | 8.4 mV | 8.7 % |
| ss_hot | 4.1 % | 6.3 mV | 7.5 % |
| ff_cold | 1.6 % | 3.2 mV | 0.06 % |
| ff_hot | 1.5 % | 2.8 mV | 0.15 % |

## Layout

These failures were met while rx_core was drawn by layout/rx_core.py. DRC means both KLayout's deck and Magic's full rules, as `signoff run signoff/rx_core.toml` runs them.

- PMOS islands: the three islands of the PMOS row each had their own psdm, 0.35 um apart (psdm.1, 0.38 um). One psdm box now covers the row.
- PMOS gate heads: a poly contact 0.19 um from p+ diffusion broke Magic's licon.9 + psdm.5a (0.235 um). Every gate head now starts 0.16 um from its diffusion.
- Resistors over the rail tap: their psdm came 0.355 um from the vss tap's psdm. The resistors moved up by 0.1 um.
- Contact arrays: cuts placed one by one on the 5 nm grid came 0.165 um apart (licon.2, mcon.2). Each array is now placed from one snapped origin at an exact pitch.
- Deep n-well ring: its four tap strips met at the corners with 0.08 um li notches (li.3). The strips now overlap whole, with their cuts kept off the overlap.
- Via pads on li: an li pad 0.34 um square stood 0.155 um from a source strip (li.3). Pads are now sized from each metal's own enclosure of the cut.
- LVS: gain_hi was shorted to vdd, because the via on Mpg's gate bar landed on Mpg's vdd strip, which runs up to the rail. The gate bar now leaves sideways in li.
- LVS: lgmid was open, because the switch's lgmid strap ended 0.5 um short of the wire to Rf_lg. The wire now starts at the strap's last strip.
- Converter implants: the Rs and Rb groups left 0.12 um slivers of npc and psdm between them (npc.2, psdm.1). Each group's implants now grow to meet the other's at mid-gap.
- Abutment: the input stage's vss tap ended 0.125 um from the converter's (difftap.3, met1.2). A filler tap and met1 in rx_core close the gap.

## Extraction

- **Switch well junction.** Magic carries the p-well to deep n-well junction of the low-gain switch as a plain 26 fF capacitor from swbody to vdd, with no diode, so neither its leakage nor its voltage dependence is simulated. The schematic carried it as 90 fF before, and carries nothing now. In high gain Mbg holds the well at vss, so the junction sits between two AC grounds. A copy of the schematic with 26 fF added there read 589.8 MHz of high-gain bandwidth at tt against 591.9 MHz without it (`signoff sim signoff/rx_channel.toml ac --corner tt --schematic` on both), a loss of 0.35 %.
- **MIM plates.** Magic adds the met4 top plate's overlap of met3 to each MIM device, although capm shields it in silicon. The extracted core therefore carries about 79 fF more from tia to inp and 39 fF more from inn to vss than the plates have. This lowers the converter pole by about 4 %, which makes core_converter_pole easier to meet, so its figure is slightly optimistic.
- **Junction areas.** The schematic keeps the project's estimate of 0.29 um per source or drain strip, which scripts/junctions.py checks. The drawing has 0.31 um end strips and 0.42 um (L 0.15) or 0.33 um inner strips, and the extracted netlist carries those.

## Rows on the extracted core

Every row met on the schematic stayed met with the extracted core in place (`signoff run signoff/rx_channel.toml`). High-gain bandwidth fell from 604 MHz at tt with the estimated wire loads to 464 MHz, and from 515 MHz to 401 MHz at the worst corner (now ss_hot). Phase margin in high gain rose from 55.4 to 72.4 deg at ss_cold, and the tia overshoot at ss_cold fell from 18.2 % to 8.7 %. The input stage's extraction carries about 24 fF of wiring on tia and 12 fF on iin, 2.8 fF of it between the two, where the estimates had 20 fF and 30 fF, and its junctions follow the drawn strips. No run has separated the shares of these changes.

## Switch loading on the schematic

`make switch-load` compares the high-gain bandwidth with and without the low-gain switch. The drawn core has no variant without its switch, so both runs now take the schematic. Without the estimated wire loads the switch raises the bandwidth instead of lowering it: 591.9 MHz with it against 561.0 MHz without it at tt, a change of 5.5 %. The target fails its 5 % band on the side of a gain. A likely cause is that the switch's junctions add capacitance at iin (through the 100 ohm part of Rf_lg) and at tia, which raises the input stage's Q enough to offset the roll-off of the later poles, but no run has confirmed it. The band is left as it is, and the result stands as a recorded miss. With the rail filter, the lvt followers and the pfet beside the switch, the variant leaves out both switch devices, and `make switch-load` read 570.5 MHz with them against 540.4 MHz without them at tt, a change of 5.6 %. "Switch loading with the degenerated pair" gives the present figures and the cause.

## Model

The model in model/ takes every parameter from block runs at the corner (`signoff run signoff/rx_channel.toml`, bench model). It reads the mid-band transimpedance of the transistor channel within 0.009 dB at every corner. Four failures were met on the way.

- **Block runs without the kit's compatibility mode.** The first block decks ran ngspice with no start-up file, so the kit's hsa mode was off, and the channel deck read 74.71 dBOhm at tt against the ac bench's 75.00 dBOhm. The command now leaves ngspice to the start-up file that the sign-off command names in SPICE_USERINIT_DIR, and both read 75.00 dBOhm.
- **Noise spectra not found.** `setplot noise1` failed in decks that ran AC analyses first, because ngspice numbers its plots across analyses. The decks now write the spectrum after `setplot previous`.
- **Input-stage capacitances lumped wrongly.** The first input-stage model took all of the imaginary forward admittance as a Miller capacitance and put the whole of fb's capacitance on tia, and predicted 345 MHz of channel bandwidth at tt against 464 MHz. The core deck now also reads the reverse admittance from tia to iin (11.7 fF, the devices alone) and the transfer admittance from fb to iin. The latter shows 31 fF across Rf at 20 MHz, mostly the open low-gain switch and Rf's own spread capacitance, and the rest of the forward admittance is taken as a 5 ps lag of gm. The model then reads 457 MHz against 464 MHz. The input stage alone still read high on the model, because the capacitance across Rf grows with frequency and one lumped value cannot follow it. The model that replaced this one prints the stage's own figures (section "Input stage from its operating point").
- **Converter low-pass taken as one pole.** The model read 0.36 dB high at tt. The pair's tail follows half of inp, so the Cgs of the inn device couples 4.4 % of inp onto inn above 30 MHz and the differential input loses that share. The low-pass now carries a feedthrough term, fitted to inn over inp at 1 and 20 MHz.

## Characterisation

The benches in benches/characterisation.toml measure what the specification has no row for, and no sign-off runs them. Each has a make target that calls `signoff sim benches/characterisation.toml BENCH --corner CORNER` once for every corner, one after another, prints a table from build/characterisation/BENCH.txt and fails if any corner printed no figure. A single `signoff sim` call with several corners simulates them at the same time, which is why the targets call it once per corner. Every figure below comes from the make target that its section names, which runs the signoff sim command given there at each corner.

### Supply rejection

The supply-rejection bench is now part of the sign-off, and the section "Supply rejection" below gives its history and results.

### Overload recovery

`make overload` runs `signoff sim benches/characterisation.toml overload --corner CORNER` at all five corners, on the extracted core. The photocurrent is a 1 mA pulse, 4 ns at half height with 0.5 ns edges, in high gain. Recovery is timed from the middle of the falling edge (9.25 ns) to the last entry of outp - outn into a band of 5 mV around its idle level, and the run lasts 4 us. If the output is outside the band at the end of the run, the deck prints an error in place of recovery_ns. Peak and undershoot are read against the idle level, and the tia excursion is its largest distance from its own idle level.

| corner | recovery | output peak | output undershoot | tia excursion |
|---|---|---|---|---|
| tt | 472 ns | 742 mV | 196 mV | 825 mV |
| ss_cold | 543 ns | 585 mV | 328 mV | 699 mV |
| ss_hot | 513 ns | 609 mV | 187 mV | 676 mV |
| ff_cold | 403 ns | 655 mV | 118 mV | 998 mV |
| ff_hot | 394 ns | 843 mV | 99 mV | 940 mV |

A copy of the tt run deck with extra measurements, not kept, shows how the output recovers. tia rises from 0.93 V to 1.76 V during the pulse, and the output reaches its lowest point at 12.8 ns, so the input stage itself recovers within a few nanoseconds. The rest is a slow tail. The output is 14.5 mV below its idle level at 0.3 us and 4.5 mV below it at 0.5 us, and stays within 0.33 mV of it from 1 us to the end of the run. A second copy of the tt deck, with probes on inp, inn and the gain-stage outputs (`signoff sim` at tt, not kept), separates the cause. During the pulse inp rises by about 0.77 V and charges Cs through Rs, so at 20 ns inn sits 14.0 mV above its idle level while inp, which gave up that charge and Cc's own share to Rb, sits 11.9 mV below. At 300 ns inp - inn is still -5.2 mV, which the gain stage (3.23) and the followers (0.86) turn into the -14.5 mV at the output. The tail is therefore the converter's stored charge, and the input stage, the pair and the followers have no part in it.

### Noise breakdown

`make noise-breakdown` runs, at tt and at ss_hot, `signoff sim benches/characterisation.toml input_noise --corner CORNER --schematic` (the noise bench under another name) and `signoff sim benches/characterisation.toml noise_breakdown --corner CORNER --schematic`, and then scripts/noise_breakdown.py on the second run's contributions.txt. The breakdown takes the schematic, because the extraction renumbers the core's devices.

The noise_breakdown deck runs the noise bench's analysis with a summary count of one (`noise v(outp,outn) ipd dec 50 1e6 1e9 1`). With that count, ngspice 45 adds every device's integrated output noise to the integrated noise plot, in V rms unless sqrnoise is set. A MOS device appears as onoise_total.m.PATH and a resistor as onoise_total_r.PATH (each sky130 resistor as a body and a head), and the parts of a device (id, 1overf, thermal and others) follow its name. Without the count the plot holds onoise_total alone. The deck writes the plot with `print all` into contributions.txt in its run folder, and the script adds the devices' powers line by line and divides the square root of each sum by the 20 MHz transimpedance. The script fails if its lines do not add up to ngspice's own total within 0.5 %.

The table comes from `make noise-breakdown` on the present channel (degenerated gain-stage pair, rail bypass held off, xc1 at 3.65 um), run at commit 1839c65 and again at commit eb0fa2b with the same figures.

| line | tt (nA rms) | ss_hot (nA rms) | budget (nA rms) | within 20 % |
|---|---|---|---|---|
| Rf | 65.8 | 62.8 | 55 | yes at both (+20 %, +14 %) |
| Mp1, Mn2, Mn3, Mp4 | 84.2 | 87.0 | 55 | no at both (+53 %, +58 %) |
| Rg | 39.4 | 39.1 | 40 | yes at both |
| gain stage | 94.3 | 87.8 | 80 | yes at both (+18 %, +10 %) |
| followers | 18.1 | 18.8 | 20 | yes at both (-9 %, -6 %) |
| Rb and Rs | 25.4 | 20.2 | 25 | yes at both (+2 %, -19 %) |
| bias | 11.4 | 8.4 | none | |
| low-gain switch and Rf_lg | 17.8 | 19.5 | none | |
| fixture (20 ohm, gain pin) | 18.6 | 16.4 | none | |
| other (the pfet beside the switch, the rail's filter) | 1.5 | 1.4 | none | |
| total, root-sum-square | 153.8 | 149.1 | 125 | |
| noise bench in_rms_na | 153.8 | 149.2 | | |

The total equals the noise bench's figure at both corners within 0.1 nA. Within the input-stage line Mn2 gives 61.8 nA at tt, Mn3 43.7 nA, Mp1 26.3 nA and Mp4 26.1 nA, so the two NMOS devices carry the miss. In the gain stage the pair gives 62.3 and 61.2 nA and the loads 24.1 and 24.0 nA. The followers came within their budget when they moved to lvt devices at twice the width (27.5 nA at tt before). The other line is mostly the pfet beside the low-gain switch, which scripts/noise_breakdown.py does not list under the switch, and the rail's filter gives about 0.5 nA of it. Three lines that the plan did not budget add about 28 nA at tt. The photodiode fixture's 20 ohm series resistor is no part of the channel, but the noise row's figure includes it. In high gain Mng (the switch's gate pull-down) and Mbg (its well tie) give about 10 nA each, although the switch is open. No run has traced their path to the output.

The deck prints in_rms_na and the transimpedance as figures. The device list stays in the run folder, because device names are not figures, and `make noise-breakdown` prints every device of 5 nA or more under its line.

### High-gain linearity

The linearity bench (benches/linearity.sp) drives the channel in high gain with 4 ns pulses, as pulse_hg does, and steps the current from 1 uA to 2 mA inside one deck. At each step it takes the peak of outp - outn above its starting level and the peak error against the 20 MHz transimpedance times the current, as benches/meas/peakerror.inc defines it. It writes both to linearity.dat in its run folder and prints the current at which the error first reaches -10 %, interpolated linearly between the two steps around it. The steps are 5 uA apart from 10 to 60 uA, 10 uA apart up to 120 uA and 20 uA apart up to 200 uA. The figures below come from `make linearity`, which runs `signoff sim benches/characterisation.toml linearity -j 2 --out build/signoff/rx_channel_char.sim.linearity` on the extracted core at every corner.

| corner | current at -10 % | peak error at 20 uA | transimpedance at 20 MHz | largest peak up to 2 mA |
|---|---|---|---|---|
| tt | 104.6 uA | +0.85 % | 5.62 kOhm | 762 mV |
| ss_cold | 67.5 uA | +2.74 % | 7.13 kOhm | 600 mV |
| ss_hot | 75.0 uA | +1.77 % | 6.12 kOhm | 609 mV |
| ff_cold | 110.3 uA | -0.54 % | 4.66 kOhm | 662 mV |
| ff_hot | 162.9 uA | -0.46 % | 4.16 kOhm | 882 mV |

The slow corners compress first. At ss_cold the output peaks at 433 mV at the -10 % point, a little above the 379 mV at which outn's follower sink leaves saturation there (see "Follower sink headroom"), and at tt it peaks at 529 mV. The positive errors at 20 uA at the slow corners come from the ringing of the high-gain pulse, because the peak is taken at the top of the overshoot.

### Datasheet plots

The plots in doc/plots/ are drawn by scripts/datasheet_plots.py (`make datasheet`) from the extracted core. It runs the waveform benches wave_ac, wave_pulse_hg, wave_pulse_lg and wave_noise and the linearity bench of benches/characterisation.toml at every corner, and `signoff sim signoff/rx_channel.toml mismatch --samples 30` at ss_cold and at ss_hot, and it prints each command that it used. Each plot names its run in its caption. The noise plot shows tt and the corner with the largest in_rms_na, which is ff_hot (182 nA rms against 142 nA at tt). The mismatch histograms read the offset_mv and tz_dbohm that each sample prints in its run.log, because spec/values.csv holds only the row's yield.

## Integration benches

The benches below measure what an integrator needs beyond the specification's rows. Each has a make target that runs `signoff sim benches/characterisation.toml BENCH --corner CORNER` once for every corner on the extracted core, as the other characterisation targets do, and `make docs` renders the datasheet's tables from their output. The figures are kept in the datasheet alone.

### Idle levels

The idle bench now prints iin_v, supply_ma and out_cm_v beside its own figures, read at the last point of its 3 us transient with no light, as its other figures are. `make idle` runs it under the same name in benches/characterisation.toml. iin and tia read the same level, because Rf carries no DC current. The datasheet's output common-mode level came from the model's sf_driver block run before, and now comes from the transistor channel.

### Low-gain input range

benches/lg_range.sp (`make lg-range`) reads the low-gain transimpedance at 20 MHz, then steps 4 ns pulses in low gain from 50 uA to 5 mA inside one deck, 100 uA apart up to 1 mA and 200 to 1000 uA apart above. At each step it takes the peak of outp - outn above its starting level and the peak error as benches/meas/peakerror.inc defines it, and it writes both to lg_range.dat in its run folder. The range is the current at which the error first passes 15 % in either direction, interpolated linearly between that step and the one before it. The deck prints an error in place of lg_range_ua if the first step is already outside 15 % or if the last step is still inside. It also prints the error at 500 uA, which equals the low-gain pulse row of the sign-off at every corner. At ss_cold the range ends close to the row's 500 uA.

### Channel start-up

benches/channel_startup.sp was first a characterisation bench that ramped the supply over 10 us and counted from the end of the ramp. The bias settled during the ramp, so the time read 0 at several corners and a faster supply was never tried. It is now a sign-off bench with the row channel_startup, a goal of the project's own. The deck runs two transients, with ramps of 1 us and 10 us from 0 V to the corner's supply, and counts each from the moment the supply reaches 1.62 V. gain_hi follows the ramp through the fixture's 1 kOhm, and there is no light. Each run lasts 20 us after its ramp with a 100 ns step limit, and its last point gives the final values of the output common mode and the differential output. benches/meas/band.inc times the last entry of each into a 5 mV band around its final value, within a window that closes 15 us after the ramp, so an output still drifting there gives an error and no time. startup_us is the longest of the four times. At every corner the 1 us ramp is the slower, and after it the differential output settles last. A copy of the former deck at ss_hot with probes on the inner nodes (`signoff sim`, not kept) showed why. When the supply is up, vbp is still settling behind its 500 kOhm filter, so Mp4's current and the level of tia drift for some microseconds. Cc passes that drift to inp faster than Rs and Cs pass it to inn, so the converter turns it into a differential signal, which the gain stage amplifies. A step limit of 100 ns moved every time by 0.03 us or less against 10 ns at tt and ss_hot (trial runs of the deck with other limits, not kept).

### Gain-pin blanking

benches/gain_blanking.sp judged the glitch of a change of gain_hi against a 10 mV band alone, and could not see the rail's tail that section "Gain pin's tail" describes. The sign-off bench mode_change replaces it, with bands of 10 mV and 2 mV and rows on both.

### Overload tail

The overload bench now prints inp - inn and the output at 300 ns (converter_300ns_mv and output_300ns_mv), each against its own idle level, so the tail that the note on overload recovery describes comes from a kept run at every corner.

### Noise on the schematic

`make schematic-noise` runs the noise bench, under the name schematic_noise, with `--schematic` at every corner. The datasheet's schematic noise figures came from `signoff sim` runs that were not kept before.

### Results tables

scripts/render_results.py (`make docs`) renders the results tables of the README and the datasheet between marker lines, and writes under each table the script, the run and the commit it was rendered at, with +changes where the work tree differed from the commit. It formats what the runs printed and judges nothing. report.json gives each row's worst value, its corner and its limit, and the row's values at every corner come from spec/values.csv of the same run, because the report holds only the worst value and the extremes. The script fails if the report's figure is not among those values. Figures that no row judges come from the same run's bench logs, and the offset sigma of the mismatch table is the sample standard deviation of the 30 offsets, as the model computes its own. The characterisation tables come from the output that each make target keeps in build/characterisation/, and the high-gain linearity table from the runs of `make linearity`. The source of a figure is read from the run: a command bench is the model, and a deck ran on the extraction when its run's cells.spice holds Magic's rx_core. A row that the project adds later appears with the about text of its [[spec]] entry, and a line in the script's table of rows gives it the datasheet's words. The script fails on a missing report, value or figure, on a value that is not a number, and on a corner that printed an error.

### Schematic symbol

cells/rx_channel.sym carries spice_primitive, so xschem writes one instance line for the channel and no subcircuit of its own. Without it xschem looks for rx_channel.sch, finds none, and writes an empty rx_channel subcircuit that would replace the real netlist. tests/test_xschem_symbol.py netlists tests/cases/rx_channel_place.sch with the PDK's xschemrc and checks the instance's nets against the port order of the rx_channel subcircuit, and it fails if xschem is missing.

## Supply rejection

The input stage's output follows vdd, because Mp1's source sat on vdd and the loop moves the trip point with it. Cc passes that ripple to inp, while Cs holds inn to vss above the converter pole, so the ripple became a differential signal. The psrr bench (benches/psrr.sp) puts 1 V of AC on vdd in high gain with no light, sweeps 1 MHz to 1 GHz, and divides the differential output by the 20 MHz transimpedance, as the noise row refers its output noise. Dividing by the transimpedance at each frequency instead would inflate the ripple above the channel's band, where a real echo has no energy. The bench also prints tia's own supply gain.

### Before the filter

`signoff sim benches/characterisation.toml psrr --corner CORNER` on the extracted core, before the change:

| corner | 1 MHz | 10 MHz | 100 MHz | 1 GHz | worst | at | tia/vdd, 1 MHz | 100 MHz | 500 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 93.7 | 122.9 | 152.4 | 181.9 | 306.1 uA/V | 479 MHz | 0.282 | 0.349 | 0.889 |
| ss_cold | 70.1 | 85.2 | 110.4 | 87.0 | 223.1 uA/V | 417 MHz | 0.218 | 0.285 | 0.759 |
| ss_hot | 73.5 | 88.9 | 113.9 | 74.9 | 203.4 uA/V | 363 MHz | 0.241 | 0.312 | 0.722 |
| ff_cold | 110.7 | 166.4 | 198.1 | 323.2 | 392.4 uA/V | 575 MHz | 0.306 | 0.361 | 0.811 |
| ff_hot | 112.3 | 163.8 | 199.4 | 274.8 | 374.8 uA/V | 501 MHz | 0.313 | 0.379 | 0.832 |

Below the band tia follows 0.22 to 0.31 of vdd, about gm1 over gm1 + gm2 + gm3 (4.2 of 16 mS at tt). Near 500 MHz the loop has run out of gain, and tia follows 0.72 to 0.89 of vdd.

### Attempts

Each attempt below was a run of the psrr bench with `--schematic` on a copy of the cells with trial values in the filter and the Cs share (ideal R and C first, kit devices last). The copies were not kept.

1. A 50 ohm, 32 pF filter on Mp1 alone, no Cs share: 103 uA/V worst at tt, at 14 MHz. Below the filter pole the rail carries the whole ripple, so the low band is untouched (78 uA/V at 1 MHz, 103 uA/V at 10 MHz).
2. The same filter with 0.28 of Cs returned to the rail: 52 uA/V at 240 MHz, tt. The low band now cancels (10 uA/V at 1 MHz), but tia's response to the rail rises toward the filter pole while the share stays flat, so the residue peaks between 100 and 300 MHz.
3. The share at 0.30, 0.34 and 0.38 with three filters, tt: 52, 52 and 52 uA/V at 50 ohm and 32 pF; 37, 37 and 39 uA/V at 75 ohm and 32 pF; 30, 31 and 39 uA/V at 50 ohm and 64 pF. The filter's time constant sets the residue, and the share matters little between 0.3 and 0.34.
4. 100 ohm and 24 pF with a share of 0.30 at the five corners: 36, 36, 32, 38 and 40 uA/V (tt, ss_cold, ss_hot, ff_cold, ff_hot). This filter costs the least area for its time constant.
5. Kit devices, two res_high_po_5p73 in parallel (101 ohm) and an nfet_01v8 capacitor of 72 fingers (24 pF), with Cs as 18.4 and 12 um plates: 37, 34, 30, 45 and 46 uA/V. The resistors' low corner moves the pole up at ff. Noise on the schematic rose by 1.9 % at tt and 1.4 % at ff_hot. Mp1 draws 0.18 mA at ss_cold, 0.89 mA at tt and 1.77 mA at ff_hot, so the rail drops 21, 91 and 158 mV there (op bench, rail_drop_mv and mp1_ma, of `signoff run signoff/rx_channel.toml` on the extracted core), and Mp1 keeps ample Vds - Vdsat at every corner (section "Device margins").

### Low-gain pulse with the filter

Attempt 5 took pulse_lg to -14.96 % at ss_cold (limit 15 %), from -11.9 % without the filter, both on the schematic. With the share taken off, the filter alone read -13.8 %. The filter's resistance degenerates Mp1 below its pole, which lowers gm1 + gm2 where the low-gain pulse is made, and the rail moves with Mp1's signal current, which the share then couples onto inn. In low gain the rejection is not needed, so xmbp, a W 200 pfet closed by gain_hi low, shorts the resistor (19 ohm at ss_cold). pulse_lg then read -12.6 % at ss_cold, and -12.1 % once the pfet beside the low-gain switch was added.

### Result

The drawn core carries the filter (two res_high_po_5p73, 24 pF of nfet_01v8 capacitance), the rail bypass (since held off, section "Gain pin's tail"), the 0.3 share of Cs and the switch's deep n-well ring on the rail (sections "Layout with the rail filter", "Layout with the low-gain pfet" and "Layout with a short feedback loop" below). The table comes from the psrr bench of a run of `signoff run signoff/rx_channel.toml` before the rail bypass was held off, which ended SIGNOFF PASS, on the extracted core, with the pfet beside the low-gain switch and the lvt followers in place. The datasheet's supply-rejection table gives the present channel's figures from the last sign-off. "Before" is the extracted channel of the start of this work, from `signoff sim benches/characterisation.toml psrr --corner CORNER` with the same deck. Noise is the same run's noise bench (row noise), against the extracted channel before the change.

| corner | 1 MHz | 10 MHz | 100 MHz | 1 GHz | worst | at | before | tia/vdd, 1 MHz | 100 MHz | 500 MHz | noise | before | change |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.7 | 15.1 | 27.6 | 9.6 | 29.9 uA/V | 174 MHz | 306.1 uA/V | 0.208 | 0.154 | 0.074 | 141.1 nA | 141.9 nA | -0.6 % |
| ss_cold | 27.3 | 33.9 | 30.0 | 11.4 | 34.1 uA/V | 6 MHz | 223.1 uA/V | 0.180 | 0.116 | 0.078 | 111.1 nA | 114.2 nA | -2.7 % |
| ss_hot | 20.0 | 24.2 | 24.1 | 10.2 | 24.4 uA/V | 5 MHz | 203.4 uA/V | 0.191 | 0.122 | 0.068 | 132.9 nA | 134.6 nA | -1.3 % |
| ff_cold | 12.4 | 11.2 | 31.1 | 5.9 | 36.9 uA/V | 209 MHz | 392.4 uA/V | 0.206 | 0.170 | 0.090 | 145.6 nA | 144.4 nA | +0.8 % |
| ff_hot | 11.5 | 9.3 | 33.5 | 8.1 | 38.4 uA/V | 191 MHz | 374.8 uA/V | 0.223 | 0.179 | 0.087 | 183.0 nA | 182.5 nA | +0.3 % |

The worst ripple fell by a factor of 8 to 11, and the goal supply_rejection (60 uA/V or less) holds at every corner with 21 uA/V or more to spare. The worst point has moved to the low band at the slow corners, where the Cs share and tia's supply gain differ most (0.18 against 0.3), and stays near the filter pole at the others. The noise moved by -2.7 % to +0.8 %, within the 5 % allowed. A sine of 3.3 mV or less on vdd anywhere from 1 MHz to 1 GHz now stays under the rms input noise at every corner, against 0.37 mV before.


## Device margins

The op bench (benches/op.sp) runs the channel in high gain with no light for 3 us, as the idle bench does, and lists the Vds and Vdsat of every MOS device at the last point with ngspice's `show` command. The bench fails if any level of the signal path or the bias moved by more than 1 mV in the last microsecond. scripts/device_margins.py, which the sign-off command runs after the deck, finds each listed device in the run's netlists (run.sp and cells.spice), decides whether it is meant to be saturated, and prints margin_mv, the least |Vds| - |Vdsat| over those devices, with the name of the device that sets it. It also writes margins.csv in the run folder. The row device_margin, a goal of the project's own, holds margin_mv to 50 mV or more at every corner.

The extraction renumbers the core's devices one finger each, so the script identifies the core's devices by the net on their gate and their type. The other blocks keep their schematic names. A device that matches no entry below fails the run, so a new device needs an entry before the bench passes again.

| block | devices | found by | counted |
|---|---|---|---|
| rx_core | Mp1, Mn2 | gate on iin, PMOS or NMOS | yes |
| rx_core | Mn3 | gate on gate3 | yes |
| rx_core | Mp4 | gate on vbp | yes |
| rx_core | Msw, Mbs, Mbg, Mpg, Mng | gate on swgate or gain_hi | no, switches and their driver |
| any | dummies and MOS capacitors | drain and source on one net | no |
| gain_stage | xm1, xm2 (pair), xm3 (tail) | name | yes |
| gain_stage | xm4, xm5 | name | no, shunt switches, off in high gain |
| sf_driver | xm1 to xm4 | name | yes |
| beta_bias | xm1 to xm5, xm8 to xm11, xm13, xm14, xm1c, xm2c | name | yes |
| beta_bias | xm6, xm6b, xm7 | name | no, the start-up's pull-down sits in triode and its kick is off while the core runs |
| beta_bias | xm12 | name | no, see below |

Note that Mp1 is found by its gate and type alone, so the script does not depend on the net that its source is on.

The bench also prints the output common mode (out_cm_v, the mean of outp and outn at idle) and the differential swing (swing_mv). The swing is twice the lower sink's margin, which is the differential output at which the falling output's sink reaches Vdsat while the other output rises by the same amount. The rising follower's drain is on vdd, so it stays saturated. A copy of the pulse_hg deck that also printed the lowest outn (`signoff sim` at ss_hot with `--at iamp=20u,30u,35u,40u,45u,50u`, extracted core, not kept) confirms the definition. At 40 uA outn fell to 0.287 V against the sinks' Vdsat of 0.286 V, and the differential output peaked at 270.1 mV, where the op bench prints a swing of 270.5 mV.

### Follower sinks in triode at ss_hot

With nfet_01v8 followers of W 20, outp and outn idled at 0.275 V at ss_hot, and the sinks ran at a Vds of 0.274 V against a Vdsat of 0.285 V, 10.8 mV into triode. The follower gain fell to 0.787 there, against 0.85 to 0.89 at the other corners. The sinks' Vdsat is set by vbn, which the gain-stage tail shares, so only a higher output level can mend it. The followers are now nfet_01v8_lvt of W 40, nf 8, at the same current, and their Vgs is about 0.15 V lower. lvt alone at W 20 gave the sinks 88 mV at ss_hot but only 15 mV at ss, 1.62 V, 85 C with low resistors (ss_hot_rc_low in the crossed corners), where the bias current is highest, and W 40 raised that to 72 mV (66.6 mV with the bias change below). At ss, 1.62 V, 125 C, outside the specification's range, the outputs now idle at 0.389 V against 0.245 V before, and the sinks keep 65.7 mV.

The table compares the project before and after both changes, the driver here and the bias mirror below, at the locked corners (op and ac benches, `signoff sim signoff/rx_channel.toml BENCH --corner CORNER`, extracted core). The figures before come from a copy of the project at the commit before them.

| corner | output common mode before | after | sink margin before | after | follower gain before | after | bandwidth before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.517 V | 0.673 V | 272 mV | 427 mV | 0.864 | 0.885 | 464 MHz | 449 MHz |
| ss_cold | 0.362 V | 0.498 V | 184 mV | 321 mV | 0.847 | 0.875 | 443 MHz | 431 MHz |
| ss_hot | 0.275 V | 0.422 V | -11 mV | 135 mV | 0.787 | 0.866 | 401 MHz | 391 MHz |
| ff_cold | 0.794 V | 0.926 V | 598 mV | 729 mV | 0.886 | 0.896 | 471 MHz | 457 MHz |
| ff_hot | 0.677 V | 0.845 V | 359 mV | 525 mV | 0.875 | 0.892 | 424 MHz | 413 MHz |

The wider followers add gate capacitance to the gain-stage outputs, which costs 10 to 15 MHz of high-gain bandwidth. Their larger gm lowers the noise, and the rows that the change could move stay met with the changed bias below. `signoff sim signoff/rx_channel.toml noise` reads 137.4 nA at tt and 176.7 nA at ff_hot, against 141.9 and 182.5 nA before. pulse_lg reads -12.2 % at ss_cold and within 4.0 % elsewhere. Power at tt is 5.87 mW. Mismatch keeps 30 of 30 samples at ss_cold and ss_hot, with the largest offset 17.9 mV and an offset sigma of 7.9 mV at ss_cold (7.1 mV before). The model agrees with the transistors within 0.009 dB at every corner, and its dynamic range is 16,636 or more (16,636 at ss_hot, 13,686 before), because the 10 % error current rose from 69.6 to 77.1 uA there.

The note "Follower sink headroom" above describes the former driver. `make psrr`, `make overload`, `make noise-breakdown`, `make linearity` and `make datasheet` were not run again after these changes, so the characterisation figures above and the datasheet's describe the former driver and bias.

### Replica source at the crossed corners

beta_bias's replica source xm13 kept only 37 mV at ss_hot_rc_low and 42 mV at fs_hot (crossed corners, both at 1.62 V and 85 C). Its Vdsat follows the density of the gate_p mirror, which it shares with xm3, xm4 and xm8. All four are now twice as wide at the same length, so their ratios and currents are unchanged, and xm13 keeps 115 mV at ss_hot_rc_low and 118 mV at fs_hot. The change moved vcm by at most 7 mV and the gain-stage tail by 6 mV (0.310 V at ss_cold), and the start-up bench still reads an iref_ratio of 1.00 and a settling time of 0 us at every locked corner. The planted start-up fault still fails startup_level at tt and ss_cold, as before the change.

### Level shift xm12

xm12 holds xm11's drain near the drain of Mp4, so that the 15 to 1 mirror into the input stage sees one Vds. Its gate is on vss, and its source and well are on xm11's drain, so its Vsg sets that level in or out of saturation. It runs 22 mV over Vdsat at tt and in triode at ff_cold (-51 mV) and ff_hot (-352 mV), as beta_bias already notes. The script lists it and leaves it out of margin_mv. xm11's drain stays within 0.11 V of tia at every corner that was checked, in triode or not (0.864 V against 0.934 V at tt, 0.926 V against 0.993 V at ff_hot, 0.785 V against 0.890 V at ff_hot_1v62, from copies of the op deck that also printed xm12's Vgs). xm12 can only saturate while xm11's gate sits below xm12's threshold. At ff_hot that gate is 0.65 V above vss, against an lvt threshold near 0.4 V, and a device with a threshold that high would lift xm11's drain well above Mp4's.

### Listing the devices

ngspice's `show` prints its table with device names cut to 20 characters, which leaves the core's fingers nameless. The deck sets altshow first, which prints each device under its full name.

### Margins at every corner

<!-- begin: generated by make op -->
This part is generated by `make op` with scripts/margin_table.py, from `signoff sim benches/crossed.toml op --corner CORNER --out build/op/CORNER` at each corner, with rx_core from its extraction. Edit the script, not the tables.

| corner | least margin (mV) | device | output common mode (V) | differential swing (mV) |
|---|---|---|---|---|
| tt | 129.0 | xm4 of gain_stage | 0.673 | 853 |
| ss_cold | 132.8 | xm4 of gain_stage | 0.499 | 643 |
| ss_hot | 126.6 | xm4 of gain_stage | 0.422 | 271 |
| ff_cold | 132.8 | xm4 of gain_stage | 0.926 | 1457 |
| ff_hot | 125.3 | xm4 of gain_stage | 0.844 | 1049 |
| ss_cold_1v98 | 145.1 | xm4 of gain_stage | 0.820 | 1280 |
| ff_hot_1v62 | 107.2 | xm4 of gain_stage | 0.515 | 396 |
| ff_cold_rc_high | 133.9 | xm4 of gain_stage | 0.616 | 891 |
| ff_hot_rc_high | 137.9 | xm4 of gain_stage | 0.541 | 530 |
| ss_cold_rc_low | 95.4 | xm10 of beta_bias | 0.476 | 546 |
| ss_hot_rc_low | 66.9 | xm4 of sf_driver | 0.396 | 134 |
| sf_cold | 112.1 | xm10 of beta_bias | 0.600 | 835 |
| sf_hot | 119.7 | xm4 of gain_stage | 0.522 | 454 |
| fs_cold | 128.5 | xm4 of gain_stage | 0.490 | 606 |
| fs_hot | 107.3 | xm4 of sf_driver | 0.411 | 215 |

Each cell gives Vds (V) / Vdsat (V) / margin (mV) of the device's least finger at the locked corners.

| block | device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| rx_core | Mn2 (4 fingers), inverter | 0.904 / 0.152 / 752 | 0.875 / 0.095 / 781 | 0.886 / 0.160 / 726 | 0.889 / 0.122 / 767 | 0.936 / 0.217 / 719 |
| rx_core | Mn3 (2 fingers), feedforward | 0.904 / 0.152 / 752 | 0.875 / 0.095 / 781 | 0.886 / 0.160 / 726 | 0.889 / 0.122 / 767 | 0.936 / 0.217 / 719 |
| rx_core | Mp1 (8 fingers), inverter | 0.791 / 0.387 / 404 | 0.720 / 0.140 / 580 | 0.675 / 0.320 / 355 | 0.913 / 0.430 / 484 | 0.859 / 0.606 / 253 |
| rx_core | Mp4 (8 fingers), feedforward source | 0.885 / 0.345 / 540 | 0.739 / 0.269 / 469 | 0.725 / 0.374 / 351 | 1.076 / 0.307 / 769 | 1.027 / 0.421 / 606 |
| gain_stage | xm1, pair | 1.015 / 0.204 / 811 | 0.963 / 0.143 / 820 | 0.733 / 0.245 / 488 | 1.302 / 0.157 / 1145 | 1.060 / 0.270 / 791 |
| gain_stage | xm2, pair | 1.015 / 0.204 / 811 | 0.963 / 0.143 / 820 | 0.733 / 0.245 / 488 | 1.302 / 0.157 / 1145 | 1.060 / 0.270 / 791 |
| gain_stage | xm3, tail | 0.374 / 0.245 / 129 | 0.309 / 0.176 / 133 | 0.412 / 0.285 / 127 | 0.329 / 0.197 / 133 | 0.444 / 0.318 / 125 |
| gain_stage | xm4, tail | 0.374 / 0.245 / 129 | 0.309 / 0.176 / 133 | 0.412 / 0.285 / 127 | 0.329 / 0.197 / 133 | 0.444 / 0.318 / 125 |
| sf_driver | xm1, follower | 1.125 / 0.109 / 1017 | 1.120 / 0.080 / 1040 | 1.196 / 0.135 / 1061 | 1.052 / 0.081 / 972 | 1.134 / 0.135 / 999 |
| sf_driver | xm2, follower | 1.125 / 0.109 / 1017 | 1.120 / 0.080 / 1040 | 1.196 / 0.135 / 1061 | 1.052 / 0.081 / 972 | 1.134 / 0.135 / 999 |
| sf_driver | xm3, sink | 0.671 / 0.245 / 427 | 0.498 / 0.176 / 321 | 0.421 / 0.286 / 136 | 0.924 / 0.196 / 728 | 0.843 / 0.318 / 524 |
| sf_driver | xm4, sink | 0.671 / 0.245 / 427 | 0.498 / 0.176 / 321 | 0.421 / 0.286 / 136 | 0.924 / 0.196 / 728 | 0.843 / 0.318 / 524 |
| beta_bias | xm1, reference | 0.295 / 0.081 / 214 | 0.240 / 0.059 / 181 | 0.311 / 0.094 / 217 | 0.272 / 0.065 / 207 | 0.353 / 0.103 / 251 |
| beta_bias | xm1c, cascode | 0.339 / 0.067 / 272 | 0.439 / 0.049 / 390 | 0.305 / 0.080 / 225 | 0.389 / 0.052 / 337 | 0.249 / 0.086 / 163 |
| beta_bias | xm2, reference | 0.297 / 0.049 / 248 | 0.239 / 0.037 / 202 | 0.312 / 0.058 / 254 | 0.275 / 0.039 / 237 | 0.359 / 0.060 / 299 |
| beta_bias | xm2c, cascode | 0.744 / 0.047 / 697 | 0.493 / 0.036 / 457 | 0.547 / 0.056 / 491 | 0.934 / 0.036 / 898 | 0.963 / 0.057 / 906 |
| beta_bias | xm3, mirror | 0.678 / 0.210 / 468 | 0.821 / 0.146 / 674 | 0.668 / 0.225 / 443 | 0.700 / 0.189 / 511 | 0.563 / 0.280 / 283 |
| beta_bias | xm4, mirror | 1.166 / 0.210 / 956 | 0.941 / 0.146 / 794 | 1.003 / 0.225 / 778 | 1.319 / 0.189 / 1129 | 1.377 / 0.280 / 1097 |
| beta_bias | xm5, start-up pull-up | 1.783 / 0.733 / 1051 | 1.610 / 0.530 / 1080 | 1.610 / 0.619 / 991 | 1.954 / 0.814 / 1141 | 1.956 / 0.974 / 982 |
| beta_bias | xm8, vbn source | 0.933 / 0.210 / 723 | 0.760 / 0.147 / 614 | 0.744 / 0.225 / 519 | 1.120 / 0.189 / 931 | 1.088 / 0.280 / 808 |
| beta_bias | xm9, vbn diode | 0.865 / 0.234 / 632 | 0.859 / 0.168 / 691 | 0.875 / 0.272 / 602 | 0.858 / 0.187 / 671 | 0.890 / 0.304 / 586 |
| beta_bias | xm10, vbp sink | 0.441 / 0.081 / 360 | 0.216 / 0.060 / 156 | 0.315 / 0.095 / 221 | 0.559 / 0.065 / 495 | 0.647 / 0.102 / 545 |
| beta_bias | xm11, vbp reference | 0.929 / 0.358 / 571 | 0.678 / 0.281 / 397 | 0.750 / 0.387 / 363 | 1.097 / 0.320 / 777 | 1.044 / 0.435 / 609 |
| beta_bias | xm13, replica source | 0.661 / 0.203 / 458 | 0.547 / 0.141 / 406 | 0.421 / 0.218 / 202 | 0.905 / 0.183 / 722 | 0.754 / 0.273 / 481 |
| beta_bias | xm14, replica | 0.761 / 0.201 / 561 | 0.762 / 0.141 / 621 | 0.777 / 0.235 / 543 | 0.747 / 0.158 / 589 | 0.778 / 0.264 / 514 |

The same at the crossed corners.

| block | device | ss_cold_1v98 | ff_hot_1v62 | ff_cold_rc_high | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rx_core | Mn2 (4 fingers), inverter | 0.946 / 0.126 / 820 | 0.863 / 0.180 / 683 | 0.809 / 0.086 / 723 | 0.844 / 0.170 / 675 | 0.892 / 0.103 / 790 | 0.907 / 0.171 / 736 | 0.805 / 0.092 / 713 | 0.824 / 0.160 / 664 | 0.913 / 0.101 / 811 | 0.930 / 0.171 / 760 |
| rx_core | Mn3 (2 fingers), feedforward | 0.946 / 0.126 / 820 | 0.863 / 0.180 / 683 | 0.809 / 0.086 / 723 | 0.844 / 0.170 / 675 | 0.892 / 0.103 / 790 | 0.907 / 0.171 / 736 | 0.805 / 0.092 / 713 | 0.824 / 0.160 / 664 | 0.913 / 0.101 / 811 | 0.930 / 0.171 / 760 |
| rx_core | Mp1 (8 fingers), inverter | 0.924 / 0.287 / 637 | 0.662 / 0.476 / 186 | 0.718 / 0.303 / 415 | 0.658 / 0.473 / 185 | 0.709 / 0.133 / 576 | 0.667 / 0.315 / 353 | 0.785 / 0.146 / 640 | 0.734 / 0.320 / 415 | 0.643 / 0.298 / 345 | 0.598 / 0.481 / 117 |
| rx_core | Mp4 (8 fingers), feedforward source | 1.024 / 0.280 / 744 | 0.744 / 0.410 / 334 | 0.803 / 0.255 / 548 | 0.765 / 0.355 / 411 | 0.720 / 0.312 / 408 | 0.702 / 0.434 / 268 | 0.808 / 0.276 / 532 | 0.786 / 0.386 / 401 | 0.699 / 0.285 / 414 | 0.679 / 0.394 / 285 |
| gain_stage | xm1, pair | 1.294 / 0.143 / 1151 | 0.734 / 0.269 / 466 | 0.988 / 0.137 / 851 | 0.752 / 0.236 / 515 | 0.942 / 0.163 / 779 | 0.717 / 0.279 / 439 | 0.978 / 0.147 / 831 | 0.746 / 0.252 / 494 | 0.956 / 0.150 / 806 | 0.722 / 0.259 / 464 |
| gain_stage | xm2, pair | 1.294 / 0.143 / 1151 | 0.734 / 0.269 / 466 | 0.988 / 0.137 / 851 | 0.752 / 0.236 / 515 | 0.942 / 0.163 / 779 | 0.717 / 0.279 / 439 | 0.978 / 0.147 / 831 | 0.746 / 0.252 / 494 | 0.956 / 0.150 / 806 | 0.722 / 0.259 / 464 |
| gain_stage | xm3, tail | 0.324 / 0.179 / 145 | 0.422 / 0.315 / 107 | 0.304 / 0.170 / 134 | 0.413 / 0.275 / 138 | 0.322 / 0.202 / 120 | 0.420 / 0.327 / 93 | 0.308 / 0.182 / 126 | 0.414 / 0.295 / 120 | 0.314 / 0.185 / 128 | 0.418 / 0.302 / 116 |
| gain_stage | xm4, tail | 0.324 / 0.179 / 145 | 0.422 / 0.315 / 107 | 0.304 / 0.170 / 134 | 0.413 / 0.275 / 138 | 0.322 / 0.202 / 120 | 0.420 / 0.327 / 93 | 0.308 / 0.182 / 126 | 0.414 / 0.295 / 120 | 0.314 / 0.185 / 128 | 0.418 / 0.302 / 116 |
| sf_driver | xm1, follower | 1.158 / 0.082 / 1076 | 1.103 / 0.132 / 972 | 1.003 / 0.072 / 930 | 1.077 / 0.121 / 956 | 1.142 / 0.088 / 1054 | 1.222 / 0.148 / 1074 | 1.018 / 0.080 / 938 | 1.096 / 0.135 / 960 | 1.129 / 0.079 / 1050 | 1.208 / 0.131 / 1076 |
| sf_driver | xm2, follower | 1.158 / 0.082 / 1076 | 1.103 / 0.132 / 972 | 1.003 / 0.072 / 930 | 1.077 / 0.121 / 956 | 1.142 / 0.088 / 1054 | 1.222 / 0.148 / 1074 | 1.018 / 0.080 / 938 | 1.096 / 0.135 / 960 | 1.129 / 0.079 / 1050 | 1.208 / 0.131 / 1076 |
| sf_driver | xm3, sink | 0.819 / 0.179 / 640 | 0.513 / 0.315 / 198 | 0.615 / 0.170 / 446 | 0.540 / 0.275 / 265 | 0.475 / 0.202 / 273 | 0.394 / 0.327 / 67 | 0.599 / 0.182 / 418 | 0.521 / 0.294 / 227 | 0.488 / 0.186 / 303 | 0.409 / 0.302 / 107 |
| sf_driver | xm4, sink | 0.819 / 0.179 / 640 | 0.513 / 0.315 / 198 | 0.615 / 0.170 / 446 | 0.540 / 0.275 / 265 | 0.475 / 0.202 / 273 | 0.394 / 0.327 / 67 | 0.599 / 0.182 / 418 | 0.521 / 0.294 / 227 | 0.488 / 0.186 / 303 | 0.409 / 0.302 / 107 |
| beta_bias | xm1, reference | 0.243 / 0.060 / 183 | 0.351 / 0.102 / 249 | 0.249 / 0.058 / 191 | 0.318 / 0.092 / 226 | 0.262 / 0.066 / 196 | 0.346 / 0.105 / 242 | 0.258 / 0.061 / 197 | 0.332 / 0.097 / 235 | 0.249 / 0.062 / 188 | 0.326 / 0.098 / 228 |
| beta_bias | xm1c, cascode | 0.438 / 0.049 / 389 | 0.250 / 0.085 / 165 | 0.396 / 0.048 / 348 | 0.264 / 0.078 / 186 | 0.432 / 0.053 / 379 | 0.289 / 0.087 / 202 | 0.381 / 0.050 / 331 | 0.246 / 0.082 / 164 | 0.448 / 0.050 / 398 | 0.311 / 0.082 / 229 |
| beta_bias | xm2, reference | 0.245 / 0.037 / 208 | 0.352 / 0.060 / 292 | 0.250 / 0.037 / 213 | 0.322 / 0.058 / 264 | 0.259 / 0.039 / 220 | 0.345 / 0.061 / 284 | 0.256 / 0.038 / 218 | 0.333 / 0.059 / 274 | 0.249 / 0.038 / 212 | 0.329 / 0.059 / 269 |
| beta_bias | xm2c, cascode | 0.844 / 0.035 / 809 | 0.612 / 0.057 / 555 | 0.638 / 0.035 / 603 | 0.694 / 0.056 / 638 | 0.438 / 0.037 / 402 | 0.466 / 0.058 / 408 | 0.417 / 0.036 / 381 | 0.465 / 0.057 / 408 | 0.668 / 0.036 / 633 | 0.707 / 0.057 / 650 |
| beta_bias | xm3, mirror | 0.822 / 0.147 / 675 | 0.561 / 0.279 / 282 | 0.665 / 0.164 / 500 | 0.514 / 0.245 / 269 | 0.852 / 0.168 / 684 | 0.714 / 0.257 / 456 | 0.880 / 0.146 / 734 | 0.731 / 0.226 / 504 | 0.633 / 0.188 / 444 | 0.491 / 0.276 / 214 |
| beta_bias | xm4, mirror | 1.299 / 0.147 / 1152 | 1.019 / 0.279 / 739 | 0.974 / 0.164 / 810 | 1.038 / 0.245 / 793 | 0.926 / 0.168 / 758 | 0.984 / 0.257 / 727 | 0.981 / 0.146 / 835 | 1.042 / 0.226 / 816 | 0.922 / 0.188 / 734 | 0.982 / 0.276 / 706 |
| beta_bias | xm5, start-up pull-up | 1.952 / 0.796 / 1155 | 1.609 / 0.676 / 933 | 1.608 / 0.521 / 1087 | 1.606 / 0.676 / 930 | 1.612 / 0.530 / 1082 | 1.611 / 0.619 / 993 | 1.612 / 0.484 / 1127 | 1.611 / 0.609 / 1002 | 1.608 / 0.566 / 1043 | 1.607 / 0.691 / 916 |
| beta_bias | xm8, vbn source | 1.116 / 0.148 / 969 | 0.732 / 0.279 / 454 | 0.800 / 0.164 / 636 | 0.787 / 0.244 / 543 | 0.723 / 0.169 / 554 | 0.686 / 0.258 / 429 | 0.795 / 0.146 / 648 | 0.774 / 0.227 / 547 | 0.734 / 0.188 / 546 | 0.709 / 0.275 / 433 |
| beta_bias | xm9, vbn diode | 0.863 / 0.170 / 692 | 0.885 / 0.301 / 585 | 0.819 / 0.162 / 657 | 0.831 / 0.263 / 568 | 0.896 / 0.192 / 704 | 0.931 / 0.312 / 620 | 0.824 / 0.174 / 649 | 0.844 / 0.282 / 562 | 0.885 / 0.175 / 709 | 0.910 / 0.287 / 623 |
| beta_bias | xm10, vbp sink | 0.563 / 0.060 / 503 | 0.300 / 0.102 / 199 | 0.264 / 0.058 / 206 | 0.372 / 0.092 / 280 | 0.162 / 0.066 / 95 | 0.239 / 0.105 / 134 | 0.173 / 0.061 / 112 | 0.267 / 0.096 / 170 | 0.261 / 0.062 / 199 | 0.356 / 0.099 / 257 |
| beta_bias | xm11, vbp reference | 1.001 / 0.292 / 709 | 0.826 / 0.424 / 402 | 0.844 / 0.267 / 577 | 0.880 / 0.368 / 512 | 0.631 / 0.324 / 306 | 0.684 / 0.448 / 236 | 0.626 / 0.286 / 340 | 0.700 / 0.397 / 303 | 0.849 / 0.298 / 551 | 0.863 / 0.409 / 454 |
| beta_bias | xm13, replica source | 0.889 / 0.142 / 747 | 0.419 / 0.272 / 146 | 0.604 / 0.158 / 446 | 0.474 / 0.238 / 236 | 0.502 / 0.162 / 340 | 0.365 / 0.250 / 115 | 0.593 / 0.141 / 452 | 0.460 / 0.220 / 240 | 0.521 / 0.181 / 340 | 0.386 / 0.268 / 118 |
| beta_bias | xm14, replica | 0.767 / 0.143 / 624 | 0.770 / 0.260 / 510 | 0.711 / 0.136 / 575 | 0.725 / 0.228 / 497 | 0.795 / 0.162 / 633 | 0.824 / 0.267 / 557 | 0.718 / 0.147 / 571 | 0.738 / 0.244 / 494 | 0.783 / 0.148 / 635 | 0.804 / 0.246 / 558 |

Margins (mV) of the devices that the figure leaves out, at every corner.

| block | device | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_1v98 | ff_hot_1v62 | ff_cold_rc_high | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rx_core | Mbp (40 fingers), former rail bypass, held off | 48 | -14 | -2 | 119 | 108 | 62 | 30 | 48 | 54 | -21 | -16 | -10 | 1 | 22 | 27 |
| rx_core | Msw, Mbs, Mbg, Mpg, Mng (34 fingers), low-gain switch, its body switches and gate driver | -362 | -276 | -398 | -293 | -440 | -334 | -367 | -246 | -367 | -276 | -398 | -266 | -389 | -256 | -375 |
| rx_core | dummy (76 fingers), drain and source on one net | -930 | -764 | -855 | -959 | -1068 | -981 | -854 | -739 | -836 | -769 | -865 | -791 | -883 | -729 | -825 |
| gain_stage | xm5, degeneration switch, in triode in high gain | -270 | -210 | -289 | -233 | -309 | -267 | -258 | -188 | -260 | -208 | -287 | -204 | -284 | -193 | -265 |
| beta_bias | xm6, start-up sense pull-down, in triode while the core runs | -69 | -53 | -87 | -47 | -85 | -41 | -94 | -50 | -82 | -60 | -98 | -56 | -90 | -54 | -89 |
| beta_bias | xm6b, start-up sense pull-down, in triode while the core runs | -233 | -164 | -272 | -185 | -303 | -158 | -306 | -164 | -267 | -192 | -314 | -181 | -291 | -170 | -284 |
| beta_bias | xm7, start-up kick, off while the core runs | 1077 | 764 | 898 | 1244 | 1364 | 1123 | 1005 | 920 | 1053 | 732 | 852 | 705 | 836 | 952 | 1076 |
| beta_bias | xm12, level shift for xm11's drain, in triode at the fast corners | 22 | 463 | 123 | -51 | -352 | 125 | -41 | 218 | -124 | 528 | 214 | 566 | 231 | 166 | -158 |
<!-- end: generated by make op -->

## Crossed corners

The locked corners pair ss with 1.62 V and high resistors, and ff with 1.98 V and low resistors. benches/crossed.toml adds the ten corners below, which the specification's supply and temperature ranges also allow. It includes signoff/rx_channel.toml, so that signoff sim holds every figure at these corners to the specification's limits and to device_margin, as it does at the locked corners. No CI run uses it. `make crossed` runs `signoff sim benches/crossed.toml BENCH --corner CORNER` once per corner for the benches that judge each block, prints a table for each bench from build/crossed/BENCH.txt, and ends with every row that signoff sim did not print as met. The benches are ac (input stage, converter, gain stage and followers), loop (input stage), pulse_hg and pulse_lg (the channel), idle (tail and power), startup (bias) and op (every block). The mismatch and model benches take too long and were not run at these corners. Note that signoff sim judges the power row here as well, although the specification sets power at typical alone, so its figures at these corners are for information. Each resistor corner of the kit sets its capacitors to the same value.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | high |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low |
| ff_cold_rc_high | ff | 1.62 V | -40 C | high |
| ff_hot_rc_high | ff | 1.62 V | 85 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ss_hot_rc_low | ss | 1.62 V | 85 C | low |
| sf_cold | sf | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.62 V | 85 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 85 C | typical |

The first run of `make crossed`, on the extracted core after the driver and bias changes above and before the rail filter, missed three rows.

| row | corner | figure | limit | cause |
|---|---|---|---|---|
| tz_low | fs_cold | 51.17 dBOhm | 50 or less | low-gain switch starved, see below |
| low_gain_pulse | fs_cold | +19.8 % | within 15 % | the same |
| bandwidth_stretch | ff_hot_rc_high | 298.7 MHz | 300 or more, stretch | the wider followers, see below |

The run of `make crossed` on the extracted core of the hardened channel (rail filter, pfet beside the low-gain switch, short feedback loop) met every binding row and device_margin at every crossed corner, and missed the stretch row bandwidth_stretch at ff_hot_rc_high with 295.1 MHz.

The table below comes from the last runs of `make crossed`, on the extracted core of the channel without the rail bypass, with the degenerated gain-stage pair and xc1 at 3.65 um (sections "Gain pin's tail" and "Bandwidth stretch at ff_hot_rc_high"). The whole of `make crossed`, mode_change and channel_startup now among its benches, ran at commit 1e1c8da and gave the same table as the runs of the same circuit at commits 1839c65 and 88529a8 before it.

| corner | tz_hg (dBOhm) | bw_hg (MHz) | tz_lg (dBOhm) | gain step (dB) | pulse_lg error | pm_hg, pm_lg (deg) | width (ns) | tail (V) | power (mW) | least margin (mV) | into 2 mV (us) | into 10 mV (ns) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 77.40 | 424.3 | 46.94 | 30.46 | -2.2 % | 73.9, 65.6 | 3.97 | 0.325 | 5.04 | 145.1 | 0.301 | 6.31 | 7.89 |
| ff_hot_1v62 | 71.75 | 423.4 | 42.78 | 28.97 | -3.2 % | 87.5, 82.0 | 3.97 | 0.424 | 5.68 | 107.2 | 0.141 | 3.68 | 5.41 |
| ff_cold_rc_high | 76.77 | 349.8 | 46.50 | 30.27 | -1.9 % | 84.5, 73.7 | 3.99 | 0.305 | 3.57 | 133.9 | 0.244 | 3.88 | 8.47 |
| ff_hot_rc_high | 75.96 | 301.7 | 46.23 | 29.73 | -3.2 % | 88.6, 79.9 | 3.99 | 0.414 | 4.55 | 137.9 | 0.233 | 4.51 | 9.17 |
| ss_cold_rc_low | 72.94 | 552.5 | 43.49 | 29.45 | -11.7 % | 66.8, 71.8 | 3.92 | 0.323 | 3.75 | 95.4 | 0.159 | 5.58 | 4.85 |
| ss_hot_rc_low | 71.77 | 508.8 | 43.29 | 28.48 | -6.4 % | 72.7, 72.4 | 3.93 | 0.422 | 5.06 | 66.9 | 0.149 | 3.98 | 5.26 |
| sf_cold | 75.11 | 477.6 | 44.28 | 30.83 | -7.9 % | 69.2, 70.5 | 3.95 | 0.309 | 3.17 | 112.1 | 0.201 | 3.62 | 6.37 |
| sf_hot | 74.34 | 438.2 | 44.72 | 29.61 | -4.8 % | 73.7, 73.1 | 3.95 | 0.416 | 4.40 | 119.7 | 0.192 | 3.94 | 7.04 |
| fs_cold | 75.19 | 457.3 | 46.11 | 29.07 | -3.9 % | 76.2, 69.7 | 3.95 | 0.315 | 3.82 | 128.5 | 0.198 | 3.86 | 6.56 |
| fs_hot | 74.17 | 400.2 | 45.55 | 28.62 | -5.4 % | 81.9, 73.1 | 3.96 | 0.420 | 4.96 | 107.3 | 0.192 | 4.52 | 7.10 |

Every corner met every row of the sign-off configuration, and `make crossed` listed no row as not met. High-gain peaking stayed at 0.26 dB or less (ss_cold_rc_low), low-gain peaking at 0.012 dB or less, the converter pole at 0.76 MHz or less (ss_cold_rc_low), and the start-up bench read an iref_ratio of 1.00 and a settling time of 0 us at every corner. The channel's start-up is longest at ff_hot_rc_high, 9.17 us against the row's 10 us. The fs_cold corner, where the low-gain switch was mended, is held in CI by signoff/rx_channel_mended.toml, with the rows tz_low_fs_cold and low_gain_pulse_fs_cold. The run before the gain stage changed printed one row as missed, the stretch row bandwidth_stretch, at 295.1 MHz at ff_hot_rc_high, and section "Bandwidth stretch at ff_hot_rc_high" describes how it was met.

### Low-gain switch at fs_cold

In the kit's fs corner the NMOS devices are slow and the PMOS devices fast (Mn2's Vth reads 0.80 V and Mp1's 0.31 V at -40 C, against 0.78 and 0.59 V at ss_cold), so tia idles at 0.93 V on a 1.62 V supply. The low-gain switch takes its source from near tia and its gate from vdd, so its Vgs is 0.690 V against a Vth of 0.705 V, and its 20 fingers give 195 Ohm together, against 10 to 12 Ohm at tt and sf_cold and 53 Ohm at ss_cold (gds from copies of the op deck in low gain, not kept). Ron adds to the low-gain branch of Rf_eff, so the low-gain transimpedance rises and the 500 uA pulse drives Ron through a range where it changes with the signal. A copy of the project from before the driver change read the same misses (50.88 dBOhm and +19.4 %), so they came from the input stage.

The fix is xmswp, a pfet_01v8_lvt of W 100 um and L 0.35 um beside the nfet, closed by gain_hi low, with its well on Mp1's quiet rail. At this skew it is the fast device and sees about 0.93 V of Vsg. On the schematic (`signoff sim benches/crossed.toml ac --corner fs_cold --schematic` and pulse_lg) it took the low-gain transimpedance at fs_cold from 50.61 to 47.91 dBOhm with W 100 um, or 47.13 dBOhm with W 200 um, and the 500 uA pulse from +16.9 % to -3.9 %. A device listing of a schematic copy in low gain (not kept) read 92 ohm for the pfet and 164 ohm for the nfet there. The pfet cost 0.9 % of high-gain bandwidth at tt and 1.5 % at ss_hot on the schematic, and 0.7 % of noise. Every locked corner kept its low-gain rows. On the extracted core the table above reads 47.57 dBOhm and -3.7 % at fs_cold.

### Bandwidth at ff_hot_rc_high

High resistors at ff and 85 C with a 1.62 V supply give the lowest high-gain bandwidth of all the corners run. The copy of the project before the driver change read 307.6 MHz there and the first run 298.7 MHz, so the wider followers cost the stretch row its 300 MHz at this corner, and the extracted pfet's strips and the filter took it to 295.1 MHz. The binding 200 MHz row holds with nearly half to spare, and stretch rows gate nothing. The device-margin goal at the crossed corners needs the wider followers, so they stay. A smaller capacitor across the gain stage's outputs now meets the row (see "Bandwidth stretch at ff_hot_rc_high").

## Layout with the rail filter

The core was redrawn by layout/rx_core.py for Mp1's filtered rail, the split Cs and pins on the edges. It measures 132.19 by 58.85 um (7,779 um2), against 124.2 by 57.0 um before. The 24 pF MOS capacitor xcr takes the bottom of the core. Two rows of 30 fingers run across the whole width under the Cc and Cs plates, and a third row of 12 lies under the input stage. Each finger is 10 um wide and 4 um long, every source and drain strip is contacted over its full width, and each gate is fed from a poly rung at both ends. A met2 sheet on vss over the rows ties the strips together and shields the plates above from the rail. Mp1 has its own n-well on rail between the two halves of Mp4, 1.3 um from the vdd wells on either side, so the common-centroid row is unchanged. xmbp and Mpg sit above the PMOS row in one vdd well whose legs reach down over Mp4. xrr1 and xrr2 stand above the switch's deep n-well, whose ring is now on rail, and Csr sits beside the resistor bank.

Every port is pinned on met2 at an edge, with vdd and vss as full-width rails along the top and bottom. scripts/pin_table.py reads the pins from the GDS, `make pins` prints them, and `make docs` renders them into the datasheet.

### Failures met

- Bypass and Mpg: their psdm came 0.25 um apart (psdm.1, 0.38 um). One psdm box now bridges them.
- LVS, lgmid open: the via meant for Rf_lg1's head landed on the edge of Rf_lg2's rpm, outside any head, and the wire from the switch stopped 0.51 um short of the first lgmid strip, which lies 0.67 um inside the row. The via now sits on the head, and the wire runs 1 um into the row.
- Rail via at the capacitor's right spine: its met2 pad was 0.165 um from the shield, and met2 wider than 3 um wants 0.28 um (met2.3b). The spine now rises above the shield, and the via sits there.
- Abutment: the sign-off checks the core alone, so trial arrays of it, mirrored about each of its four edges, were checked with the kit's KLayout deck and Magic's full rules outside the project (scripts not kept). They found the vss tap's psdm ending 0.075 um inside the bottom edge (psdm.1 against the mirrored core), the tap ending 0.125 um from the side edges (difftap.3), the vdd well 0.6 um from the left edge (nwell.2a), the rpm of xrr1 and xrr2 0.1 um from the top edge (rpm.2), and a 0.6 um notch between two shields over their joined rails (Magic's met2.3a). The psdm and the shield now run out to the edges, the tap and the well keep half their spacing from the side edges, and the top edge rose from 58.5 to 58.85 um. All four arrays are then clean in both decks.

### Couplings in the extraction

The table sums the coupling capacitors between two nets in the netlist that `signoff extract signoff/rx_core.toml` writes. The previous layout's column comes from Magic with the same extraction commands on the GDS of the script before the redraw, run outside the sign-off.

| nets | redrawn core | previous layout |
|---|---|---|
| vdd to iin | 0.19 fF | 2.53 fF |
| vdd to tia | 6.93 fF | 13.21 fF |
| vdd to inn | none | none |
| rail to iin | 2.38 fF | no rail |
| inp to vss | 104.0 fF | 23.8 fF |

Magic charges metal over an n-well to the well's net. In a copy of the GDS without the vdd well under Mp4's two halves, the whole vdd to tia figure turned into capacitance to vss, so it is Mp4's own drain strips over its own well and comes from no wire. Rail to iin is Mp1's gate over its own well in the same way, because it moves to vss when that well is removed. inp to vss grew by 80 fF, because the Cc bottom plate now lies over the shield. This costs about 0.35 dB of high-gain transimpedance. A schematic copy with 75 fF more on inp read 72.16 against 72.50 dBOhm at ff_hot (ac, `--schematic`), and the extracted channel reads 72.05 dBOhm there, against 72.4 dBOhm with the previous layout. Csr carries its share of the MIM artefact described under "Extraction", so the extraction has 13.4 fF from inn to rail beside the plate itself.

### Capacitor resistance

The extraction carries no resistance, so the series resistance of xcr was estimated by hand. One finger's channel in inversion (k' near 210 uA/V2 and 1.2 V of overdrive at tt) is about 1.6 kOhm from source to drain. Fed from both strips as a distributed line, it counts as a twelfth of that, which gives about 1.8 ohm for the 72 fingers. The met1 bars on the rungs add about 1.5 ohm, mostly in the 130 um bars of the wide rows, which are fed from spines at both ends. The capacitor's zero then lies near 2 GHz, above the supply sweep.

### Rows on the extracted core

`signoff run signoff/rx_core.toml` ends SIGNOFF PASS, with core_converter_pole at 0.747 MHz at ff_cold (0.437 to 0.747 MHz over the corners) and the planted Rs fault caught. `signoff sim signoff/rx_channel.toml ac` on the extracted core reads 74.68 dBOhm and 478.8 MHz in high gain at tt, 45.22 dBOhm in low gain and a gain step of 29.45 dB. At ff_hot it reads 72.05 dBOhm and 441.9 MHz. The whole channel sign-off was not rerun with the new core.

The supply rejection comes from `signoff sim benches/characterisation.toml psrr --corner CORNER`, run one corner at a time on the extracted core and again with `--schematic`. The earlier table under "Supply rejection" predates the rail filter. The bound of 60 uA/V holds at every corner on the extracted core.

| corner | worst, extracted | at | worst, schematic | at |
|---|---|---|---|---|
| tt | 36.9 uA/V | 182 MHz | 37.2 uA/V | 219 MHz |
| ss_cold | 34.6 uA/V | 100 MHz | 34.2 uA/V | 158 MHz |
| ss_hot | 29.6 uA/V | 138 MHz | 29.9 uA/V | 182 MHz |
| ff_cold | 43.9 uA/V | 219 MHz | 44.6 uA/V | 251 MHz |
| ff_hot | 45.5 uA/V | 200 MHz | 46.1 uA/V | 219 MHz |

## Layout with the low-gain pfet

The pfet beside the low-gain switch (xmswp) is drawn by layout/rx_core.py directly below the switch's deep n-well ring. Its n-well joins the bottom side of the ring, which is on rail, and an n tap along its left side ties it to the rail capacitor's spine as well, so neither its well nor its wiring comes near vdd. Its ten 10 um fingers run upright, lgsrc rises about 4 um in met2 onto the switch's source strap, and lgmid rises in met3 onto the switch's drain strap, because it crosses the source strap on the way. gain_hi comes down beside the ring in met2 from the switch's gate driver. No space of that size was free near the switch, so two fingers of xcr moved from the row under the input stage to the two wide rows (31, 31 and 10 fingers, 72 as before). The core now measures 136.52 by 58.85 um (8,034 um2). The pins keep their edges and their offsets, and only the vdd and vss rails grew with the width.

### Failures met

- LU.2 (Magic): Mng and Mbg sat 15.9 um from the nearest substrate tap once the shortened capacitor row no longer reached the ring. A p tap on vss now sits below the driver.
- Bandwidth: with met1 over the whole length of every strip, the extraction carried 12.8 fF more between lgmid and lgsrc than the previous layout, and that coupling sits across Rf in high gain. The high-gain bandwidth at tt fell from 465.1 to 422.9 MHz, and a copy of that extraction with the added coupling removed read 457.4 MHz. The lgsrc strips now carry met1 over their top half only and the lgmid strips over their bottom half, each with its strap at that end, so no two met1 strips of different nets face each other. The added coupling fell to 6.1 fF, most of it between the li strips, and the bandwidth at tt now reads 440.7 MHz. The li that carries the rest of each strip's current adds series resistance, which the capacitance-only extraction of the sign-off does not simulate. With Magic's resistance extraction switched on, the low-gain transimpedance at fs_cold read 49.70 dBOhm with half strips against 49.65 dBOhm with full ones.

The 465.1 MHz comes from `signoff sim signoff/rx_channel.toml ac --corner tt` on a copy of the project with the previous script and without xmswp in its schematic. The resistance runs used copies of the project with `parasitics = "rc"` on rx_core, and `signoff sim benches/crossed.toml ac --corner fs_cold`. None of these copies is kept. The mirrored arrays of the abutment check were not run again, because no shape of the new device lies near an edge.

### Wire resistance in the low-gain path

The same copies show that the capacitance-only extraction reads the low-gain transimpedance about 2 dB low. With resistance extracted, the previous layout read 47.55 against 45.47 dBOhm at tt, and the new one 49.70 against 47.57 dBOhm at fs_cold. A nodal solution of the extracted resistor network puts 16.4 ohm of wiring between the two heads of Rf_lg, which explains only part of the rise. No run has located the rest. The sign-off and the rows above use the capacitance-only extraction.

### Rows on the extracted core

`signoff run signoff/rx_core.toml` ends SIGNOFF PASS, with core_converter_pole at 0.746 MHz at ff_cold (0.437 to 0.746 MHz over the corners) and the planted Rs fault caught at 1.469 MHz. `signoff sim signoff/rx_channel.toml ac` on the extracted core reads the figures below. The whole channel sign-off was not rerun.

| corner | tz_hg | bw_hg | tz_lg |
|---|---|---|---|
| tt | 74.92 dBOhm | 440.7 MHz | 45.43 dBOhm |
| ss_hot | 76.30 dBOhm | 376.8 MHz | 47.08 dBOhm |
| ff_hot | 72.27 dBOhm | 408.5 MHz | 42.53 dBOhm |

On the schematic the pfet costs 5 MHz at tt (570.5 against 575.5 MHz, `--schematic` with and without xmswp), so most of the bandwidth lost since the previous layout comes from its drawn strips.

`signoff sim benches/characterisation.toml psrr --corner CORNER`, run one corner at a time on the extracted core, reads the supply rejection below. It improved at every corner. The pfet itself brings the change, because the schematic at tt reads 30.3 uA/V with it and 36.9 uA/V without it.

| corner | worst | at |
|---|---|---|
| tt | 29.5 uA/V | 174 MHz |
| ss_cold | 34.1 uA/V | 6.0 MHz |
| ss_hot | 24.5 uA/V | 5.0 MHz |
| ff_cold | 36.4 uA/V | 209 MHz |
| ff_hot | 38.0 uA/V | 191 MHz |

## Input stage from its operating point

The model takes the input stage from its devices at rest. The section "Model" above describes the former input stage, which was fitted to the core's admittances at 20 MHz, the frequency at which the model is compared, so the core alone agreed to 0.0005 dB by construction. Only the input stage changed. The converter, the gain stage and the followers still come from their own block runs, as that section describes.

### Operating-point run

The deck model/decks/core_op.sp holds the core with the photodiode, loaded by the gain stage and the followers and fed the levels of the bias run. It settles for 3 us with no light, and the bench fails if any port of the core or of the later stages moved by more than 1 mV in the last microsecond. The deck then lists every MOS device under its full name (`set altshow`, then `show m : vds gm gds cgs cgd cgb cdg capbd capbs cgso cgdo cgbo`) and every capacitor (`show c : capacitance`), and repeats the transient and the MOS listing in low gain. ngspice's `show r` gives a resistor's nominal value without the kit's temperature coefficients (in a plain ngspice run with typical resistors at -40 C, Rf reads 2501 Ohm from `show r` and 2431 Ohm from the current it carries), so the bench copies every resistor of the core from the run's netlist into a second deck, feeds each copy 1 uA at the corner and reads its voltage.

model/operating_point.py places each listed device by the nets it joins, with the netlist reader and the role table that scripts/device_margins.py also uses (model/netlist.py). A net is known by its schematic name, alone or behind Magic's instance prefix (gate3 or xtia_gate3), so each finger of an extraction adds to its role as a whole schematic device does.

| role | found by | read |
|---|---|---|
| Mp1, Mn2 | gate on iin, PMOS or NMOS | gm, gds, capacitances, and Mp1's source (rail or vdd) |
| Mn3 | gate on gate3 | gm, gds, capacitances |
| Mp4 | gate on vbp | gds, capacitances |
| switch, its body switches, its gate driver, the rail bypass (held off) | gate on swgate, gain_hi or vdd | gds between its drain and source nets, capacitances |
| MOS capacitor, dummies | drain and source on one net | capacitances |
| Rf, the two parts of Rf_lg, Rg, rail resistors | resistor from iin to fb, fb to lgmid, lgsrc to iin, iin to gate3, vdd to rail | probed value |
| Cc, Cs, wiring | every capacitor | its value between its nets |

Mp1, Mn2, Mn3 and Mp4 must drive tia and have their body on their source. A finger drawn with drain and source swapped reads a negative vds, and its intrinsic capacitances then belong to its terminals as they act. A core device that fits no role, a device of the netlist that a listing leaves out, a missing key and a value that is not a number each fail the run, as does a missing Rf, Rf_lg, Rg, switch or rail resistor.

### Equations

At DC the stage is the VCF expression

    Tz = (1 - gm Rf_eff) / (gm + 1/Rout),   gm = gm1 / (1 + (gm1 + gds1) Z_rail) + gm2 + gm3

where Z_rail is the rail's resistance to vdd (the two res_high_po_5p73, the same in both gains now that the bypass is held off) in parallel with all the capacitance on the rail (23.3 pF at tt, 22.4 pF of it the MOS capacitor's gate). Mp1's gds enters Rout through the same factor. In frequency, gm3 lags by Rg times Mn3's gate capacitance, the drive current lags by the gates' transcapacitance (cgd - cdg, 41 fF at tt), and iin, tia and the capacitance between them take what the listing puts on them. The converter loads tia with Cc (1 - coupling), where coupling is inp over tia of the core run.

The low-gain branch is its two parts of Rf_lg (166 and 100 Ohm at tt) either side of a pi from lgmid to lgsrc. The pi holds the switch's channel and the switch's gate and body, each a node that its driver holds (Mng and Mpg, Mbg and Mbs) and that a Y-delta transform removes. Half of the capacitance between gate and body is put on each node. In low gain the closed switch gives Rf_eff = Rf || (Rf_lg + Ron).

No AC run of the core sets any parameter. The pulse model now filters the photocurrent through the stage by FFT, because the stage is no longer a short polynomial.

### Results

The table comes from `signoff sim signoff/rx_channel.toml model --corner CORNER --schematic` at commit eb0fa2b, one corner at a time, on the channel of the present design (rail bypass held off, degenerated gain stage). All figures are the model's bench on the schematic. The transistors' figures are the whole channel (bandwidth) and the core alone (stage) of the same bench. At commit 2cbe93e, when the model was built, the same runs read tz_error_db of +0.012 to +0.017 dB and bw_error_pct of -0.3 to +3.4 %.

| corner | tz_error_db (dB) | bw_error_pct (%) | bandwidth, model (MHz) | bandwidth, transistors (MHz) | stage, model (MHz) | stage, transistors (MHz) | gm12_rf_eff_lg |
|---|---|---|---|---|---|---|---|
| tt | +0.014 | +0.7 | 596.5 | 592.4 | 864.0 | 845.8 | 3.21 |
| ss_cold | +0.016 | +1.8 | 569.4 | 559.6 | 769.2 | 763.5 | 2.58 |
| ss_hot | +0.016 | +1.3 | 515.1 | 508.7 | 721.1 | 711.3 | 2.88 |
| ff_cold | +0.011 | -0.8 | 591.6 | 596.3 | 871.1 | 852.3 | 3.84 |
| ff_hot | +0.013 | -0.6 | 517.3 | 520.3 | 718.6 | 706.7 | 3.14 |

model_agreement holds tz_error_db within 1 dB and the row model_bandwidth, a goal of the project's own, holds bw_error_pct within 10 %. The low-gain transimpedance reads 0.36 to 0.47 dB low (tz_lg_error_db), against 0.022 dB or less at commit 2cbe93e, with the shunted gain stage (section "Gain pin's tail"). The transistors' channel bandwidth is read from a sweep of 50 points a decade from 20 MHz, as the ac bench reads it (592.4 MHz here against 591.6 MHz from `signoff sim signoff/rx_channel.toml ac --corner tt --schematic` at the same commit). gm12_rf_eff_lg is (gm1 + gm2) Rf_eff in low gain, with gm1 through the rail. The design review asks for 2.5 or more at ss_hot, where it reads 2.88.

### What the rail does

The rail takes 18 to 36 % of gm1 at DC (tt: 2.58 mS of 3.63 mS). Above its pole near 66 MHz the MOS capacitor holds Mp1's source, so the loop near its crossover sees the whole gm1, and with gm Rf between 26 and 41 in high gain the loss barely reaches the closed loop. The bench prints the model less the same model with Mp1's source on vdd.

| corner | 20 MHz transimpedance, high gain (dB) | low gain (dB) | channel bandwidth (%) | stage bandwidth (%) |
|---|---|---|---|---|
| tt | -0.002 | -0.040 | -0.53 | -0.39 |
| ss_cold | -0.005 | -0.026 | -0.24 | -0.12 |
| ss_hot | +0.002 | -0.028 | -0.37 | -0.25 |
| ff_cold | -0.035 | -0.054 | -0.28 | -0.27 |
| ff_hot | -0.029 | -0.060 | -0.28 | -0.29 |

The rail matters more to a model that is fitted than to one that is built up. The former admittance fit read the rail's lead at 20 MHz as a negative lag of gm (-116 ps at tt on the schematic), which put a pole in the right half-plane, and its pulse model failed at tt with "the signal leaves the swept range of a static curve".

### Steps on the way

Each step ran the five corners as above, on the schematic.

| step | tz_error_db (dB) | bw_error_pct (%) | stage against core (%) |
|---|---|---|---|
| resistors from `show r`, switch capacitance on iin and tia, single poles from the phase at 300 MHz and 2 GHz | -0.25 to +0.27 | -8.3 to +0.8 | +1.3 to +7.6 |
| resistors probed at the corner | +0.012 to +0.017 | -7.3 to +1.5 | +2.8 to +6.0 |
| gain stage and followers from their magnitude | +0.012 to +0.017 | +0.7 to +6.2 | +2.8 to +6.0 |
| the two parts of Rf_lg in the branch | +0.012 to +0.017 | -0.3 to +3.4 | +1.1 to +3.3 |

The gain stage lags more than one pole does at its magnitude. Its pole, fitted to the phase at 300 MHz, read the gain stage 0.39 dB low at 491 MHz and 0.62 dB low at 711 MHz at ff_cold, against the gain stage's own run swept to 10 GHz (a diagnostic, not kept). SinglePole.from_points now takes the pole whose magnitude passes through both points, and reads the gain stage within 0.12 dB up to 1 GHz at ss_cold. The dynamic range moves by less than 2 %.

A comparison of the stage's two-port, with iin and tia held at the trip point at ss_cold (a diagnostic deck, not kept), showed the model short of 60 uS at iin and 100 uS at tia of loss at 1 GHz. The switch's gate and body capacitance sits behind the parts of Rf_lg, which the former lumping put straight on iin and tia.

### Left out

- The kit's source and drain resistances. The listing gives the intrinsic gm. One Mn2-sized device alone at tt (plain ngspice, W 20 um, gate and drain at 0.9 V, not kept) read 6.95 mS for a DC step against 7.15 mS listed, and the stage's forward gm reads about 2 % high at ss_cold in the two-port comparison above.
- The converter's load at high frequency. At tt, Cc in series with inp loads tia with 118 fF at 20 MHz, but with 89 fF and 37 uS at 1 GHz (diagnostic AC runs on the schematic, not kept), because the Rb and Rs chains stop loading inp. The model takes 122 fF from the coupling at 20 MHz.

Both lift the model's bandwidth. Put in by hand at tt, they moved the model's stage from 917 to 924 MHz (diagnostic, not kept).

### Former drawing

The GDS of this work is the former drawing, with Mp1 on vdd and only the ports labelled, so Magic names the core's inner nets net_34_08_1_3 and the like. The model then fails at tt with "no role for a core nfet with its gate on xcore.net_3_22_13_56", as scripts/device_margins.py does on the op bench (`signoff sim signoff/rx_channel.toml op --corner tt`). The model reads an extraction only if its inner nets carry their schematic names. In a copy of that extraction, with net_34_08_1_3, net_3_22_13_56, net_3_46_3_4, net_3_3_4 and well_2_2_2_4 renamed to xtia_gate3, xtia_swgate, xtia_lgmid, xtia_lgsrc and xtia_swbody, the bench run by hand at tt read a tz_error_db of +0.016 dB and a bw_error_pct of +1.1 % (455.1 MHz against 450.2 MHz), with the stage at 664.8 MHz against the core's 642.3 MHz. That run read the core from its 50 MOS fingers and 123 wiring capacitors. The present drawing labels its inner nets, and on its extraction `signoff run signoff/rx_channel.toml` (SIGNOFF PASS) reads the figures below from the model bench.

| corner | tz_error_db (dB) | bw_error_pct (%) | stage against core (%) | gm12_rf_eff_lg | Rf_eff, low gain (ohm) | dynamic range |
|---|---|---|---|---|---|---|
| tt | +0.017 | +0.69 | +2.28 | 2.90 | 249 | 24,436 |
| ss_cold | +0.020 | +1.67 | +1.67 | 2.20 | 302 | 20,507 |
| ss_hot | +0.019 | +1.24 | +1.86 | 2.50 | 306 | 18,969 |
| ff_cold | +0.014 | -0.55 | +1.47 | 3.62 | 207 | 22,714 |
| ff_hot | +0.016 | -0.32 | +1.30 | 2.90 | 217 | 29,741 |

### Planted fault

With tests/faults/gain_pin_low.patch applied to a copy of the project, `signoff sim signoff/rx_channel.toml model --corner tt --schematic` read a tz_error_db of 22.40 dB, so model_agreement still catches it. The fault was not run on the former drawing's extraction, where the bench cannot read the core and the row would fail for that reason alone.

### Bench figures

The model bench prints these figures besides its former ones.

| figure | meaning |
|---|---|
| bw_error_pct | model's high-gain bandwidth less the transistor channel's, in % of the transistors' |
| channel_bw_hg_mhz | transistor channel's high-gain bandwidth |
| stage_bw_mhz, core_bw_mhz, stage_bw_error_pct | input stage alone, model against the core run's tia, both with the photodiode and the converter's load |
| gm1_ms, gm1_rail_ms, gm2_ms, gm3_ms, r_out_ohm | high gain at DC, gm1 as listed and through the rail |
| rail_hg_ohm, rail_lg_ohm, rail_pf | rail's resistance to vdd in each gain, and its capacitance |
| rf_ohm, rf_lg_ohm, ron_lg_ohm, rf_eff_lg_ohm | Rf, the two parts of Rf_lg added, the switch's Ron and Rf_eff in low gain |
| gm12_rf_eff_lg | (gm1 + gm2) Rf_eff in low gain |
| rail_tz_db, rail_tz_lg_db, rail_bw_pct, rail_stage_bw_pct | the model less the same model with Mp1's source on vdd |

The crossed corners and `signoff run` were not run for this work. tests/cases/model/listings.py writes the device and capacitor listings that tests/test_model.py reads.

## Layout with a short feedback loop

In low gain the loop from the drains of Mp1, Mn2, Mn3 and Mp4 through the tia pin, the fb pin, Rf_lg1, the switch and Rf_lg2 back to the inverter gates is in series with Rf_eff, about 250 ohm, because fb is joined to tia outside the core. layout/rx_core.py now keeps that whole loop inside the input stage. tia and fb are pinned on met2 at the left edge beside iin, and only tia goes on to the right, to the Cc plate. The PMOS drain strap runs on to the tia pin under a met3 band, with a via2 under every drain strip, and the NMOS drain strap joins the band through a via field and a met3 riser. fb leaves Rf_lg1's top head through a via field from met1 to met4 and runs to its pin on a met4 band, which jogs over Mp1's well tap to keep off Mp1's gates. Each head of Rf_lg carries a met2 plate over a full via field, and each plate crosses the ring straight onto its strap, lgsrc at the foot of the switch's fingers and lgmid across their middle. The photodiode current reaches the gates on the thin wire from its pin and goes on to Rf_lg2 over a wide met2 plate, which also takes Rf and Rg (now right of the NMOS row). A met1 bridge joins the bottom heads of Rf and Rf_lg2.

The switch's p-well is tapped above, below and left of the fingers, where it had one tap above them, and the switch's gate bar is strapped in met1. In high gain only Mbg holds the well and only Mng the gate, so any resistance between them and the fingers lets the fingers' junction and overlap capacitances couple lgmid to lgsrc, across Rf. The rail bus meets the straps of Mp1 and of the bypass through via fields, each NMOS source strip has its own via into the shield, and the source strip of Mng and Mbg has a second via. The core keeps its size and every pin other than tia and fb keeps its place (the datasheet's pin table).

### Resistance of the loop

The table gives a nodal solution of the resistor network that the resistance extraction writes, at ss_cold, between the same points on the former and the present drawing. The gate taps are the two vias on the NMOS gate bar.

| between | former drawing | now |
|---|---|---|
| drains of the input stage and the tia pin | 20.0 ohm | 3.8 ohm |
| fb pin and Rf_lg1's head | 21.3 ohm | 1.7 ohm |
| Rf_lg1's head and the switch's fingers (lgmid) | 11.0 ohm | 4.8 ohm |
| Rf_lg2's head and the switch's fingers (lgsrc) | 7.5 ohm | 2.5 ohm |
| Rf_lg2's head and the gate taps (iin) | 15.8 ohm | 4.1 ohm |
| loop, sum of the five above | 75.6 ohm | 16.9 ohm |
| fb pin and Rf's head | 29.8 ohm | 3.3 ohm |
| switch's fingers and Mbg, in the well | 2.0 kOhm | 160 ohm |
| switch's gates and its driver | 414 ohm | 171 ohm |
| Mp1's sources and the bypass, on rail | 16.5 ohm | 12.2 ohm |

Most of what is left lies in Magic's model of the devices, not in wires. Every source or drain strip reaches its metal through its diffusion contacts (185 ohm a contact on n+ and 585 ohm on p+ in Magic's technology file), which Magic lumps at the far end of the strip from its strap, giving about 12 ohm a switch strip, 19 ohm an NMOS strip and 40 ohm an Mp1 strip. A res_high_po is joined at the edge of its body at its bottom head but at the middle of its top head, which leaves about 2.6 ohm more at Rf_lg1's lgmid end and at Rf_lg2's iin end. Magic also puts the bodies of all 20 fingers of the switch on one node in the middle of the last finger and takes the well as one sheet from that node to the taps, by height alone. It therefore overstates the well's resistance with the former single tap, and the gain from the three taps is smaller in silicon than the table shows.

### Rows with resistance extracted

`make rc` ran ac and pulse_lg at the five locked corners (benches/rc.toml, the core extracted with resistance). The former drawing's figures come from the same benches on the GDS that layout/rx_core.py drew at commit c35daa3. The capacitance-only figures come from `signoff sim signoff/rx_channel.toml ac --corner CORNER` on the present drawing.

| corner | low gain, capacitance only | low gain, resistance, former | low gain, resistance, now | high-gain bandwidth, capacitance only | high-gain bandwidth, resistance, former | high-gain bandwidth, resistance, now |
|---|---|---|---|---|---|---|
| tt | 45.43 dBOhm | 47.61 dBOhm | 45.68 dBOhm | 439.3 MHz | 411.0 MHz | 429.9 MHz |
| ss_cold | 47.69 dBOhm | 49.71 dBOhm | 47.91 dBOhm | 408.5 MHz | 377.3 MHz | 394.4 MHz |
| ss_hot | 47.08 dBOhm | 49.00 dBOhm | 47.31 dBOhm | 375.3 MHz | 349.6 MHz | 364.7 MHz |
| ff_cold | 44.10 dBOhm | 46.53 dBOhm | 44.40 dBOhm | 458.5 MHz | 444.9 MHz | 460.5 MHz |
| ff_hot | 42.53 dBOhm | 44.96 dBOhm | 42.79 dBOhm | 407.3 MHz | 392.1 MHz | 404.8 MHz |

The low-gain transimpedance with resistance now reads 0.2 to 0.3 dB above the capacitance-only figure, against 1.9 to 2.4 dB before. The high-gain bandwidth with resistance lies 2.1 % below the capacitance-only figure at tt, 3.5 % at ss_cold, 2.8 % at ss_hot and 0.6 % at ff_hot. Copies of the tt netlist with one group of resistors shorted at a time put most of the rest in the substrate (8.6 MHz with all of vss shorted, 3.9 MHz of it around Mng and Mbg, whose shared 1 um source strip has about 100 ohm of contact), in the well (2.0 MHz) and in the switch's gate (2.2 MHz). At fs_cold, the crossed corner at which the low-gain pfet carries the branch, the low-gain transimpedance with resistance reads 48.00 dBOhm against 49.70 dBOhm for the former drawing (benches/rc.toml ac, with that corner added in a scratch configuration that is not kept).

The 500 uA low-gain pulse with resistance reads -1.51, -13.55, -5.03, +0.10 and +0.13 % at tt, ss_cold, ss_hot, ff_cold and ff_hot. At ss_cold the former drawing read -12.55 % with resistance and the present one -12.35 % on the capacitance-only extraction. The loop's own wiring raised Rf_eff and hid part of the compression that the resistance of Mp1's source path (rail and vdd) adds in low gain. In copies of the ss_cold netlist taken before the rail's via fields, shorting iin, lgmid, lgsrc or fb moved the figure further from zero (to -14.11 % with iin), and shorting rail or vdd moved it 1.1 or 0.8 points towards zero. The via fields on the rail bus then took it from -13.75 to -13.55 %. The row's bound of 15 % holds at every corner.

`make rc` ran again at commit eb0fa2b, on the channel without the rail bypass (degenerated gain stage, narrower Rf_lg1, xc1 at 3.65 um). With resistance the low-gain transimpedance reads 45.38, 46.63, 46.82, 43.87 and 43.37 dBOhm at tt, ss_cold, ss_hot, ff_cold and ff_hot, 0.17 to 0.23 dB above the capacitance-only figures of `signoff run signoff/rx_channel.toml` (45.18, 46.46, 46.64, 43.64 and 43.16 dBOhm). The high-gain bandwidth with resistance reads 437.7, 400.8, 370.7, 468.6 and 411.1 MHz, against 448.2, 415.7, 382.1, 467.9 and 414.5 MHz capacitance-only. The 500 uA low-gain pulse with resistance reads -2.90, -12.59, -6.53, -0.78 and -1.75 %, against -2.50, -11.44, -5.94, -0.44 and -1.28 % capacitance-only, so the resistance still costs about 1.1 points at ss_cold, and the row keeps 2.4 points to its bound there.

### Capacitance only

The sign-off extraction carries no resistance, so there the changes only add capacitance. In that extraction iin to tia rose from 2.91 to 3.28 fF and fb to iin from 0.005 to 0.23 fF, both of which sit across Rf because fb is tia in the channel. lgmid to lgsrc stayed at 36.8 fF (36.9 fF before). A copy of an intermediate drawing's netlist at tt without its 3.7 fF from iin to tia read 446.8 against 437.9 MHz, so each fF there costs about 2.4 MHz. This is why the tia riser keeps off the li joins of the gate bars, the iin plate stays below the PMOS row and the fb band jogs over Mp1. The capacitance-only figures are:

| corner | high-gain transimpedance | high-gain bandwidth | low-gain transimpedance |
|---|---|---|---|
| tt | 74.92 dBOhm | 439.3 MHz (440.7 MHz before) | 45.43 dBOhm |
| ss_hot | 76.30 dBOhm | 375.3 MHz (376.8 MHz before) | 47.08 dBOhm |
| ff_hot | 72.27 dBOhm | 407.3 MHz (408.5 MHz before) | 42.53 dBOhm |

`signoff sim benches/characterisation.toml psrr --corner CORNER`, run one corner at a time, reads a worst supply rejection of 29.9, 34.1, 24.4, 36.9 and 38.4 uA/V at tt, ss_cold, ss_hot, ff_cold and ff_hot, within 0.5 uA/V of the figures before. `signoff sim signoff/rx_channel.toml pulse_lg --corner ss_cold` reads -12.35 %.

### Failures met

- LVS: a first fb band along the top of Mp1's well tap across the whole stage shorted fb to gain_hi's met4 drop. The band now jogs up only over Mp1.
- Taps beside the NMOS row: p taps at both ends of the row, meant to hold the body of Mn2 and Mn3, failed DRC and did not move the bandwidth with resistance (420.51 against 420.55 MHz at tt), so they were not kept.

### Runs

`signoff run signoff/rx_core.toml` ends SIGNOFF PASS, with core_converter_pole at 0.746 MHz at ff_cold (0.437 to 0.746 MHz) and the planted Rs fault caught at 1.469 MHz. The whole channel sign-off, the crossed corners other than fs_cold, and the mirrored arrays of the abutment check were not run. The tia and fb pins reach the left edge, as iin does, so two cores mirrored about that edge join all three. The nodal solutions and the shorted copies of netlists used scripts outside the project, which are not kept.

## Gain pin's tail

The low-gain pulse had been kept within its row at ss_cold by a pfet (xmbp) that shorted the rail filter's resistor in low gain. Every change of gain_hi therefore stepped the rail's drop between zero and Mp1's current times 100 ohm. tia's idle level follows about 0.3 of the rail, and Cc and the Cs share put the step on inp and inn alike, but inp relaxes to vcm through Rb while inn follows inp through Rs, so the step turned into a differential tail that lasted microseconds. The blanking bench judged its output against a 10 mV band and could not see it.

The mode_change bench (benches/mode_change.sp) holds the channel idle, takes gain_hi low at 0.5 us and high again at 3.5 us, and times each edge until the differential output stays within 10 mV and within 2 mV of the new mode's level, read at the end of that mode's 3 us window. The rows mode_change (2 mV within 1 us) and mode_change_glitch (10 mV within 10 ns) judge the worse edge at every corner. Before the change below, the same bench on the channel with the bypass (commit 921d2a6 with this bench added, `signoff sim signoff/rx_channel.toml mode_change --corner CORNER`, extracted core) read:

| corner | into 2 mV after the fall (us) | into 2 mV after the rise (us) | into 10 mV after the rise (ns) |
|---|---|---|---|
| tt | 0.79 | 1.50 | 3.98 |
| ss_cold | 0.003 | 0.019 | 5.10 |
| ss_hot | 0.30 | 0.60 | 5.05 |
| ff_cold | 1.33 | 1.93 | 3.70 |
| ff_hot | 1.28 | 1.89 | 4.27 |

The rail's drop is smallest at ss_cold, where Mp1 draws the least, so the tail was shortest there.

### Attempts

Each attempt below ran on copies of the cells under build/ with copies of the benches, with `signoff sim` at the corner named. None of the copies was kept.

1. The bypass held off (its gate on vdd), the gain stage unchanged. The rail keeps one level, and at ff_hot the output after the return to high gain read -5.9 mV at 10 ns, -0.7 mV at 300 ns and under 0.03 mV from 1 us on (schematic), against +8.4 mV at 300 ns and +2.5 mV at 2 us with the bypass (extracted core). The 500 uA low-gain pulse at ss_cold fell from -12.1 % to -14.4 % (schematic), 0.6 % inside the row. Probes on tia, inp - inn, the gain stage's outputs and the rail showed the loss: tia read 0.890 of its 20 MHz transimpedance times the current at its peak (0.900 with the bypass), the rail sagged by 9.6 mV over the pulse (2.2 mV with the bypass), and the gain stage's pair lost another 2.1 %.
2. The gain stage's load shunts replaced by a switch between two split tails, which leaves a resistor between the sources in low gain (Rd of 6 um). The pair then stays linear in low gain and the stage's loads and output level stay the same in both gains. The low-gain pulse at ss_cold read -13.6 % (schematic) and -14.07 % (extracted, `signoff run signoff/rx_channel.toml`), but noise rose by 4.3 to 6.5 % at every corner (149.0 nA at tt against 141.1 nA), because the shunt resistors' own capacitance had held the gain stage's pole down and the high-gain bandwidth rose from 439 to 472 MHz at tt.
3. xc1 raised from 3.3 to 3.9 um to restore the gain stage's pole. Noise read 141.6, 111.4 and 183.5 nA at tt, ss_cold and ff_hot (extracted), within 0.5 % of before, and the low-gain pulse at ss_cold -14.29 % (extracted), 0.7 % inside the row.
4. Narrow load shunts (1 um) beside the degeneration, for a faster low-gain stage: -13.69 % at ss_cold (extracted), but the shunts' capacitance took 3.4 % of high-gain bandwidth at tt and the outputs' level would step by about 0.2 V between the gains.
5. Rf_lg1 raised, which raises (gm1 + gm2) Rf_eff and so the input stage's loop gain in low gain, with more degeneration in the gain stage to hold the low-gain transimpedance. On the schematic at ss_cold, Rf_lg1 1.58 times its value with Rd of 10 um read -12.14 %, against -13.86 % for the same channel with Rf_lg1 as it was. A longer Rf_lg1 shorted fb to the gain_hi route in the drawn core, so Rf_lg1 was narrowed from 6 to 3.8 um at its length instead.

The channel keeps attempt 5: the bypass held off, the degenerated gain stage with Rd of 10 um, and Rf_lg1 of 3.8 by 1.775 um. xc1 kept 3.9 um until the stretch bandwidth at ff_hot_rc_high took it to 3.65 um (section "Bandwidth stretch at ff_hot_rc_high"). The bypass's row stays drawn with its gates on vdd, because its strips carry vdd up from Mp4 and the rail bus across to Mp1. With xc1 at 3.9 um the low-gain pulse read -11.53 % at ss_cold, 0.8 % better than before the change. The table comes from `signoff run signoff/rx_channel.toml` on the final channel (xc1 at 3.65 um), which ended SIGNOFF PASS, on the extracted core. Noise there stands 1.6 to 2.7 % above that of the channel with the bypass (141.1, 111.1, 132.9, 145.6 and 183.0 nA), because of the smaller xc1.

| corner | into 2 mV after the rise (us) | into 10 mV after the rise (ns) | glitch on the rise (mV) | low-gain pulse (%) | noise (nA) |
|---|---|---|---|---|---|
| tt | 0.215 | 3.78 | +701 | -2.50 | 144.3 |
| ss_cold | 0.260 | 6.51 | +620 | -11.44 | 113.8 |
| ss_hot | 0.250 | 4.64 | +613 | -5.94 | 136.5 |
| ff_cold | 0.180 | 3.30 | +668 | -0.44 | 148.0 |
| ff_hot | 0.169 | 3.65 | +726 | -1.28 | 186.4 |

The fall into low gain settles into 2 mV within 3 ns at every corner. What remains after the return to high gain is the charge that the switch devices inject into tia, which Cc carries onto inp and the converter then lets go within a few hundred nanoseconds. The model's low-gain transimpedance now reads 0.35 to 0.46 dB below the transistors' (model bench), against 0.02 to 0.06 dB before. The model takes the gain stage in low gain from its own block run, so the likely cause is the converter's coupling in low gain, whose feedthrough term was fitted with the shunted stage, but no run has traced it. The model's row judges high gain, where its error stays under 0.03 dB.

## Input-device noise against its budget

The design review budgets Mp1, Mn2, Mn3 and Mp4 together at 55 nA rms, and `make noise-breakdown` (schematic) must read that line within 20 %, so at 66 nA or less, at tt and at ss_hot. On the channel at commit f4e2b70 the line read 81.5 nA at tt and 83.8 nA at ss_hot. With xc1 at 3.65 um (see "Bandwidth stretch at ff_hot_rc_high") it reads 84.2 and 87.0 nA at commit 1839c65, and Rf reads 65.8 nA at tt, 19.6 % over its budget, where it read 64.5 nA before. The attempts below ran from configurations under build/trials/NAME/ that equal benches/characterisation.toml with `schematic` pointed at a copy of cells/ in that folder, taken at commit 1839c65. Each figure comes from `signoff sim build/trials/NAME/char.toml noise_breakdown --corner CORNER --schematic` followed by scripts/noise_breakdown.py on that run's contributions.txt. These scratch configurations are not kept.

### Cause

The four devices reach iin as their noise voltage times the admittance of the input node, which the 0.5 pF photodiode and Mp1's 0.1 pF set, so their input-referred density rises with frequency until the channel rolls off. A copy of the noise_breakdown deck that integrates to lower frequencies (schematic, tt, commit f4e2b70) reads the line at 23.4, 42.4, 59.3, 74.0 and 81.5 nA up to 200, 400, 600 and 800 MHz and 1 GHz, and Rf at 37.1, 50.9, 58.4, 62.9 and 64.5 nA. Close to half of the line's power (47 %) therefore lies above 600 MHz, beyond the channel's -3 dB point of 569 MHz on that schematic, against 18 % of Rf's. An operating point of the same schematic gives gm of 7.4, 3.7, 3.6 and 3.0 mS for Mn2, Mn3, Mp1 and Mp4 at tt, so for each mS of gm the two nfet_01v8 devices at L 0.15 put out about 2.5 times the noise power of the pfets. Longer NMOS devices at the same current density (L 0.25, 0.3 and 0.5 on copies of that commit) read 91 to 99 nA, because the input stage's higher gain widened its own bandwidth. The line needs about 40 % less noise power, which comes only with a narrower noise bandwidth or with more transconductance in the input stage.

### Attempts

| attempt | change | line at tt, ss_hot | other effects | kept |
|---|---|---|---|---|
| 1 | Mp4's current raised from 0.61 mA to 1.16 and 1.49 mA at tt, by narrowing xm11 in beta_bias from 3.97 um to 2.0 and 1.5 um (build/trials/nb_xm11_2.0, nb_xm11_1.5) | 82.6, 83.6 nA and 81.3, 81.1 nA | Mp1's current falls from 0.89 to 0.74 mA and Mn2's rises from 1.00 to 1.48 mA | no, the line is not met |
| 2 | xc1 at 5.5 um in the gain stage (build/trials/nb_xc1_5.5) | 64.3, 64.3 nA | Rg falls to 29.4 and 28.4 nA, outside its band on the low side. The extracted noise row reads 121.3, 93.6, 112.1, 129.2 and 162.2 nA at tt, ss_cold, ss_hot, ff_cold and ff_hot, 14 to 16 % under the figures at f4e2b70. The bandwidth reads 291.7 MHz at ss_hot and 226.6 MHz at ff_hot_rc_high | no, outside the 5 % noise band, and the stretch bandwidth is lost |
| 3 | Mp1, Mn2, Mn3 and Mp4 at 2.5 times their width and fingers, a copy of the drawn core (build/trials/k_scale_2.5) | 63.7, 67.2 nA | Rb and Rs fall to 19.7 nA at ss_hot (-21 %). Power rises from 5.37 to 8.45 mW at tt and the bandwidth falls from 592 to 520 MHz (`signoff sim build/trials/k_scale_2.5/signoff.toml ac idle --corner tt --schematic`, against the same on build/trials/base) | no, not met at ss_hot, and a trial on the core only |

The extracted figures of attempt 2 come from `signoff sim build/trials/nb_xc1_5.5/signoff.toml noise --corner CORNER` and `ac --corner CORNER`, and from the crossed configuration beside it for ff_hot_rc_high.

### Conclusion

The line stays open. Every change that brings it within 66 nA either narrows the noise bandwidth, which takes another line out of its band and the channel's noise more than 5 % under its figures at f4e2b70, or grows the input stage far beyond the drawn core. The plan's lines add up to 125 nA, while the noise row reads 144 to 186 nA on the extracted core, so the budget itself would have to change before the line can be met. signoff/pending keeps the item.

## Switch loading with the degenerated pair

`make switch-load` (schematic, both runs on `signoff sim signoff/rx_channel.toml ac --corner tt --schematic`) read 568.3 MHz with the switch devices against 545.9 MHz without them at commit f4e2b70, a change of 4.1 %. With xc1 at 3.65 um (commit 1839c65) it reads 591.6 against 582.1 MHz, a change of 1.6 %. Both are within the 5 % band, so the item is met and signoff/pending no longer lists it. No attempt was needed.

### Cause

A diagnostic AC deck on copies of the schematic at tt (build/trials/sw_with_3.9 and sw_without_3.9, and the same at 3.5 um, not kept) reads the input stage's response (tia over the photocurrent) against its value at 20 MHz.

| switch devices | 320 MHz | 520 MHz | 620 MHz | 820 MHz | 1020 MHz | -3 dB point |
|---|---|---|---|---|---|---|
| present | +0.39 dB | +0.16 dB | -0.47 dB | -2.68 dB | -5.36 dB | 845 MHz |
| left out | -0.06 dB | -0.23 dB | -0.38 dB | -0.91 dB | -1.77 dB | 1.23 GHz |

Both rows hold within 0.01 dB for either size of xc1.

The capacitance of the open switch devices lifts the input stage by a few tenths of a dB within the band and makes it fall faster above it, and the two responses cross near 600 MHz. The channel's -3 dB point lies where the gain stage's pole puts it. With xc1 at 3.9 um (stage pole 567 MHz on the same deck) it fell well below the crossing, where the lift still adds bandwidth, and with 3.5 um (643 MHz) it fell at the crossing, where `make switch-load` read 605.2 against 604.6 MHz. The figure therefore follows the gain stage's pole more than the switch, and the switch costs no bandwidth at tt. This confirms the cause that "Switch loading on the schematic" gave as likely.

## Bandwidth stretch at ff_hot_rc_high

`signoff sim benches/crossed.toml ac --corner ff_hot_rc_high` (extracted core) read 291.7 MHz at commit f4e2b70, against the 300 MHz of the stretch row. The binding 200 MHz row held there.

### Cause

A diagnostic AC deck on the extracted core (build/trials/base/crossed_char.toml, not kept) puts the -3 dB point of the input stage (tia over the photocurrent) at 404 MHz and that of the gain stage (midp - midn over inp - inn) at 431 MHz at ff_hot_rc_high, against 576 and 567 MHz at tt. The followers add no pole below 5 GHz. High resistors raise Rf and the gain stage's loads, and high capacitors raise xc1, so both poles fall together. xc1 had grown from 3.3 to 3.9 um when the low-gain shunts left the gain stage, and only the gain stage's pole can move outside the drawn core. Its cost is noise, because the noise row integrates to 1 GHz, and the Rf line of the noise breakdown, which the same noise bandwidth sets.

| xc1 | bandwidth at ff_hot_rc_high | noise at tt, ss_cold, ss_hot, ff_cold, ff_hot | Rf line at tt |
|---|---|---|---|
| 3.9 um (f4e2b70) | 291.7 MHz | 141.2, 111.0, 133.0, 145.6, 183.3 nA | 64.5 nA |
| 3.7 um | 299.7 MHz | | 65.6 nA |
| 3.65 um | 301.7 MHz | 144.3, 113.8, 136.5, 148.1, 186.4 nA | 65.8 nA |
| 3.6 um | 303.6 MHz | 145.0, 114.4, 137.2, 148.5, 187.0 nA | 66.1 nA |
| 3.5 um | 307.4 MHz | 146.2, 115.5, 138.5, 149.4, 188.2 nA | 66.6 nA |
| 3.4 um | 311.2 MHz | 147.4, 116.6, 139.9, 150.3, 189.4 nA | |
| 3.3 um | 315.0 MHz | 148.6 nA at tt | |

The noise figures come from `signoff sim build/trials/xc1_W/signoff.toml noise --corner CORNER` on the extracted core (for 3.65 um from the sign-off below), the bandwidth from the crossed configuration beside it, and the Rf line from the noise_breakdown bench of the same copy (schematic). At 3.4 um ss_cold and ss_hot lie 5.1 and 5.2 % above the figures at f4e2b70, and at 3.3 um tt lies 5.2 % above, outside the 5 % band. From 3.6 um down the Rf line leaves its 20 % band at tt (66.0 nA).

### Attempts

| attempt | change | bandwidth at ff_hot_rc_high | other effects | kept |
|---|---|---|---|---|
| 1 | followers at W 30 and W 20 um in place of 40 um (build/trials/sf_w30, sf_w20) | 296.7 and 301.7 MHz | at W 20 the op bench reads a least margin of 9.7 mV at ss_hot_rc_low (`signoff sim build/trials/sf_w20/crossed.toml op --corner ss_hot_rc_low`), under the 50 mV device-margin goal that the wider followers were drawn for | no |
| 2 | gain-stage tail sinks at W 20 um, loads at l 26.2 um and the vcm replica's source xm13 at W 80 um (build/trials/gs_i20_l26.2) | 317.6 MHz | noise rises by 1.7 to 4.8 %, tz_hg at tt falls from 74.80 to 74.36 dBOhm and the tail rises from 0.38 to 0.49 V at tt. Every other row was not run | no, it changes more of the channel than attempt 3 for a larger noise cost |
| 3 | xc1 at 3.5 um, then at 3.65 um (build/trials/xc1_3.5 and xc1_3.65, then cells/gain_stage.spice) | 307.4 and 301.7 MHz | noise rises by 2.6 to 4.1 % at 3.5 um and 1.6 to 2.6 % at 3.65 um. At 3.5 um the Rf line reads 66.6 nA at tt, outside its band | yes, at 3.65 um |

`signoff run signoff/rx_channel.toml` ended SIGNOFF PASS with xc1 at 3.5 um (commit f1b6a19) and again at 3.65 um (commit 1839c65). 3.65 um was kept because it keeps the Rf line within its band. At 3.65 um every row is met at the five corners, and the noise row reads 144.3, 113.8, 136.5, 148.1 and 186.4 nA at tt, ss_cold, ss_hot, ff_cold and ff_hot, 2.2, 2.5, 2.6, 1.6 and 1.7 % above the figures at f4e2b70. The high-gain bandwidth reads 448.2, 415.7, 382.1, 467.9 and 414.5 MHz, and high-gain peaking 0.039 dB or less. The model bench puts the gain stage's pole at 610 MHz at tt. `signoff sim benches/crossed.toml ac --corner ff_hot_rc_high` reads 301.7 MHz, and `make crossed` lists no row as not met at any of the ten crossed corners (see "Crossed corners").

### Conclusion

The row is met, and signoff/pending no longer lists it. Its margin is 1.7 MHz, and the Rf line of the noise breakdown has 0.2 nA to its band at tt, so the capacitor can move by no more than about 0.05 um either way without losing one of them.

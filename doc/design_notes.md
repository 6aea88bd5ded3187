# Design notes

Each note records a design failure met while the channel was built and its core drawn, with its cause and fix. Unless a note names another source, figures before the layout section come from the schematic, and figures in the layout section from the extracted core. Where a note says "stand-in bias", the run was a `signoff sim` of the named bench on a copy of the project whose beta_bias was replaced by ideal current sources, before the real bias block existed. Those copies are not kept.

## Low-gain switch well bridged Rf

With its p-well tied to its source in both states, the switch's drain junction sat across Rf while the switch was open. The input stage alone lost half its high-gain bandwidth (1.04 GHz without the switch, 0.54 GHz with it, tt, plain ngspice on vcf_tia with an ideal bias). The well is now tied to its source only while the switch is closed and to vss while it is open, through two small switches. `make switch-load` now reads 2.8 % of high-gain bandwidth lost at the channel level.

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

`make switch-load` compares the high-gain bandwidth with and without the low-gain switch. The drawn core has no variant without its switch, so both runs now take the schematic. Without the estimated wire loads the switch raises the bandwidth instead of lowering it: 591.9 MHz with it against 561.0 MHz without it at tt, a change of 5.5 %. The target fails its 5 % band on the side of a gain. A likely cause is that the switch's junctions add capacitance at iin (through the 100 ohm part of Rf_lg) and at tia, which raises the input stage's Q enough to offset the roll-off of the later poles, but no run has confirmed it. The band is left as it is, and the result stands as a recorded miss.

## Model

The model in model/ takes every parameter from block runs at the corner (`signoff run signoff/rx_channel.toml`, bench model). It reads the mid-band transimpedance of the transistor channel within 0.009 dB at every corner. Four failures were met on the way.

- **Block runs without the kit's compatibility mode.** The first block decks ran ngspice with no start-up file, so the kit's hsa mode was off, and the channel deck read 74.71 dBOhm at tt against the ac bench's 75.00 dBOhm. The command now leaves ngspice to the start-up file that the sign-off command names in SPICE_USERINIT_DIR, and both read 75.00 dBOhm.
- **Noise spectra not found.** `setplot noise1` failed in decks that ran AC analyses first, because ngspice numbers its plots across analyses. The decks now write the spectrum after `setplot previous`.
- **Input-stage capacitances lumped wrongly.** The first input-stage model took all of the imaginary forward admittance as a Miller capacitance and put the whole of fb's capacitance on tia, and predicted 345 MHz of channel bandwidth at tt against 464 MHz. The core deck now also reads the reverse admittance from tia to iin (11.7 fF, the devices alone) and the transfer admittance from fb to iin. The latter shows 31 fF across Rf at 20 MHz, mostly the open low-gain switch and Rf's own spread capacitance, and the rest of the forward admittance is taken as a 5 ps lag of gm. The model then reads 457 MHz against 464 MHz. The input stage alone still reads 725 MHz on the model against 641 MHz on transistors at tt (a diagnostic run, not kept), because the capacitance across Rf grows to 47 fF at 1 GHz, which one lumped value cannot follow.
- **Converter low-pass taken as one pole.** The model read 0.36 dB high at tt. The pair's tail follows half of inp, so the Cgs of the inn device couples 4.4 % of inp onto inn above 30 MHz and the differential input loses that share. The low-pass now carries a feedthrough term, fitted to inn over inp at 1 and 20 MHz.

## Characterisation

The benches in benches/characterisation.toml measure what the specification has no row for, and no sign-off runs them. Each has a make target that calls `signoff sim benches/characterisation.toml BENCH --corner CORNER` once for every corner, one after another, prints a table from build/characterisation/BENCH.txt and fails if any corner printed no figure. A single `signoff sim` call with several corners simulates them at the same time, which is why the targets call it once per corner. Every figure below comes from the make target that its section names, which runs the signoff sim command given there at each corner.

### Supply rejection

`make psrr` runs `signoff sim benches/characterisation.toml psrr --corner CORNER` at all five corners, on the extracted core. The deck holds high gain with no light and runs two AC sweeps from 1 to 100 MHz, one with 1 V on vdd and one from the photocurrent source. The differential output of the first over the transimpedance of the second gives the input-referred current per volt of ripple. The same deck integrates the output noise from 1 MHz to 1 GHz as the noise bench does. The last column is the amplitude of a sine on vdd whose input-referred amplitude at the worst frequency equals the rms input noise.

| corner | 1 MHz (uA/V) | 10 MHz (uA/V) | 100 MHz (uA/V) | worst (uA/V) | at | rms input noise | ripple equal to the noise |
|---|---|---|---|---|---|---|---|
| tt | 125.1 | 123.4 | 153.4 | 153.4 | 100 MHz | 141.9 nA | 0.93 mV |
| ss_cold | 87.1 | 85.6 | 110.7 | 110.7 | 100 MHz | 114.2 nA | 1.03 mV |
| ss_hot | 89.5 | 89.2 | 114.5 | 114.5 | 100 MHz | 134.6 nA | 1.18 mV |
| ff_cold | 170.2 | 167.4 | 200.1 | 200.1 | 100 MHz | 144.4 nA | 0.72 mV |
| ff_hot | 167.1 | 164.7 | 202.1 | 202.1 | 100 MHz | 182.5 nA | 0.90 mV |

The rejection is nearly flat up to 10 MHz and worsens toward 100 MHz, so the worst value sits at the top of the band at every corner. Less than 0.72 mV of ripple amplitude on vdd anywhere from 1 to 100 MHz keeps the supply's contribution under the rms input noise at every corner. The channel therefore needs a well decoupled supply.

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

| line | tt (nA rms) | ss_hot (nA rms) | budget (nA rms) | within 20 % |
|---|---|---|---|---|
| Rf | 65.4 | 62.6 | 55 | yes at both (+19 %, +14 %) |
| Mp1, Mn2, Mn3, Mp4 | 78.3 | 82.9 | 55 | no at both (+42 %, +51 %) |
| Rg | 37.5 | 37.9 | 40 | yes at both |
| gain stage | 94.0 | 86.7 | 80 | yes at both (+17 %, +8 %) |
| followers | 27.5 | 24.7 | 20 | no at both (+37 %, +24 %) |
| Rb and Rs | 25.4 | 20.2 | 25 | yes at both (+2 %, -19 %) |
| bias | 11.8 | 8.2 | none | |
| low-gain switch and Rf_lg | 16.4 | 18.3 | none | |
| fixture (20 ohm, gain pin) | 18.9 | 16.9 | none | |
| total, root-sum-square | 151.0 | 146.5 | 125 | |
| noise bench in_rms_na | 151.0 | 146.5 | | |

The total equals the noise bench's figure at both corners. Within the input-stage line Mn2 gives 57.3 nA at tt, Mn3 40.5 nA, Mp1 25.6 nA and Mp4 23.5 nA, so the two NMOS devices carry the miss. In the gain stage the pair gives 62.7 and 60.8 nA and the loads 23.8 and 23.7 nA. Three lines that the plan did not budget add 27.7 nA at tt. The photodiode fixture's 20 ohm series resistor is no part of the channel, but the noise row's figure includes it. In high gain Mng (the switch's gate pull-down) and Mbg (its well tie) give about 10 nA each, although the switch is open. No run has traced their path to the output.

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

## Layout with the rail filter

The core was redrawn by layout/rx_core.py for Mp1's filtered rail, the split Cs and pins on the edges. It measures 132.19 by 58.85 um (7,779 um2), against 124.2 by 57.0 um before. The 24 pF MOS capacitor xcr takes the bottom of the core. Two rows of 30 fingers run across the whole width under the Cc and Cs plates, and a third row of 12 lies under the input stage. Each finger is 10 um wide and 4 um long, every source and drain strip is contacted over its full width, and each gate is fed from a poly rung at both ends. A met2 sheet on vss over the rows ties the strips together and shields the plates above from the rail. Mp1 has its own n-well on rail between the two halves of Mp4, 1.3 um from the vdd wells on either side, so the common-centroid row is unchanged. xmbp and Mpg sit above the PMOS row in one vdd well whose legs reach down over Mp4. xrr1 and xrr2 stand above the switch's deep n-well, whose ring is now on rail, and Csr sits beside the resistor bank.

Every port is pinned on met2 at an edge, with vdd and vss as full-width rails along the top and bottom. doc/rx_core_pins.md lists the pins. It is generated by scripts/pin_table.py, so after `make layout` you refresh it with `build/venv/bin/python scripts/pin_table.py build/gds/rx_core.gds doc/rx_core_pins.md`.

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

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

## Characterisation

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

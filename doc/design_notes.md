# Design notes

Each note records a design failure met while the first transistor cut of the channel was built, with its cause and fix. Figures come from the schematic. Where a note says "stand-in bias", the run was a `signoff sim` of the named bench on a copy of the project whose beta_bias was replaced by ideal current sources, before the real bias block existed. Those copies are not kept.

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

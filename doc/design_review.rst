Design review of the channel plan
=================================

The plan was reviewed before design by hand calculation, with no simulation, and then fixed. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Status gives the figure now, with the drawn core's extraction in place of its schematic. Unless a row names another run, the figures come from ``signoff run signoff/rx_channel.toml`` over the five locked corners, and the gain stage, followers and bias are simulated from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - At ss_cold with no input, the inverter's trip point (tia 0.76 to 0.85 V) against a pair Vgs of 0.67 to 0.75 V leaves the lvt pair's tail 0.03 to 0.18 V, under the 0.2 V limit.
     - serious
     - Cc couples tia to inp, and Rb biases both pair inputs from vcm, the Vgs of a replica at the pair's density plus an IR drop, so the trip point no longer sets the tail.
     - idle at every corner (tail_v, tia_v, vcm_v); mismatch at ss_cold and ss_hot.
     - Met on the extracted core. tail_v is 0.31 V at ss_cold and 0.38 V at tt, and tia_v is 0.88 V and vcm_v 1.07 V at ss_cold. Mismatch keeps 30 of 30 samples at both slow corners.
   * - DR-2
     - Low gain taken as Rf alone. With Rf_eff near 100 ohm, Tz = (1 - gm Rf)/(gm + 1/Rout) changes sign between corners, and the 500 uA pulse starts with the wrong sign.
     - serious
     - Low gain is budgeted with the full expression at Rf_eff of 210 to 315 ohm, and the gain-stage loads are shunted in low gain.
     - ac at every corner (tz_lg_dbohm, gain_step_db, peaking_lg_db); pulse_lg at every corner.
     - Met on the extracted core (``signoff run signoff/rx_channel.toml``). The gain stage's loads are no longer shunted. Its pair is degenerated in low gain instead, and Rf_lg1 is narrower, so that the rail bypass could be held off (DR-19). tz_lg_dbohm is 43.2 to 46.6, gain_step_db 28.99 or more, peaking_lg_db 0.019 or less, and the pulse peak error -11.4 % at ss_cold and within 6 % elsewhere. The model bench prints (gm1 + gm2) Rf_eff from the input stage's operating point: 2.56 at ss_cold, 2.87 at ss_hot and 3.15 to 3.85 at the other corners, with Rf_eff of 270 to 389 ohm. With the wire resistance extracted (``make rc`` at commit eb0fa2b) tz_lg_dbohm reads 0.17 to 0.23 dB higher, 46.82 at ss_hot, and the pulse peak error -12.6 % at ss_cold.
   * - DR-3
     - A mid-rail switch with its body at vss has kilohms of Ron at ss_cold, and one sized for 10 ohm puts 0.2 to 0.5 pF on in and tia.
     - serious
     - One nfet_01v8_lvt in an isolated p-well over deep n-well. Its well is tied to its source while closed and to vss while open, and its Ron counts in Rf_eff.
     - ac and loop in both gains at every corner; ``make switch-load``; pulse_lg at ss_cold and ff_hot.
     - Met. On the extracted core (``signoff run signoff/rx_channel.toml``, commit 1839c65, and the same figures at commit 88529a8), phase margin is 66.6 deg or more in high gain and 69.2 deg or more in low gain, and pulse_lg reads -11.4 % at ss_cold and -1.3 % at ff_hot. At fs, 1.62 V, -40 C, a crossed corner, the switch alone had 195 ohm and the low-gain rows failed, so a pfet now sits beside it. ``make switch-load`` can compare only schematics, because the drawn core has no variant without its switch devices. It reads 591.6 MHz with them and 582.1 MHz without them at tt, a change of 1.6 %, within the 5 % band. The switch devices lift the input stage slightly within the band and steepen its fall above it, so the figure follows the gain stage's pole. It read 5.6 % before the gain stage was degenerated and 4.1 % with xc1 at 3.9 um.
   * - DR-4
     - inoise_total divides by Tz(f) at each frequency and reads 207 nA at tt against about 102 nA by the specification's definition.
     - serious
     - The noise bench runs AC at 20 MHz first and divides the rms output noise by that transimpedance. inoise_total is never used.
     - Known-answer cases in tests/cases (noisediv_rc and noisediv_squared), run by ``make test``.
     - Met. A 2.5 kOhm resistor with one 300 MHz pole reads 50.49 nA against 50.5 nA. ngspice 45 reports onoise_total in V rms unless sqrnoise is set, so the measurement takes the square root only in that case.
   * - DR-5
     - At ff_cold Rf falls to 2.0 kOhm, and the full expression gives 71.6 dBOhm, under the plan's 72 dBOhm floor.
     - minor
     - Rf of 2.5 kOhm, with the gain stage raised to 3.2 at tt.
     - ac at ff_cold and ff_hot.
     - Met on the extracted core. tz_hg_dbohm is 73.2 at ff_cold and 72.3 at ff_hot.
   * - DR-6
     - Rg, Mp4's channel noise and Mp1's 0.2 pF were left out of the noise and capacitance budgets, so the total is 110 to 125 nA, not 100.
     - minor
     - Noise and input capacitance are budgeted part by part.
     - Per-device .noise breakdown at tt and ss_hot, each line within 20 % of its budget (``make noise-breakdown``, on the schematic).
     - Not met. At tt and ss_hot on the schematic (``make noise-breakdown``, commit 1839c65, and the same figures at commit eb0fa2b) the lines read Rf 65.8 and 62.8 nA (budget 55), Mp1, Mn2, Mn3 and Mp4 84.2 and 87.0 nA (55), Rg 39.4 and 39.1 nA (40), gain stage 94.3 and 87.8 nA (80), followers 18.1 and 18.8 nA (20), and Rb and Rs 25.4 and 20.2 nA (25). Every line but the input devices (+53 % and +58 %, mostly Mn2 and Mn3) is within 20 % at both corners, Rf at tt by 0.2 nA since xc1 shrank to 3.65 um for the bandwidth's stretch row. Unbudgeted lines add about 28 nA at tt (bias 11.4, the low-gain switch's drivers and Rf_lg 17.8, the fixture's 20 ohm 18.6). The lines add up to 153.8 nA at tt and 149.1 nA at ss_hot, equal to the noise bench on the schematic. With the extracted core the total is 144.3 nA at tt and 186.4 nA at ff_hot, above the plan's 125 nA budget and under the 250 nA limit. Three attempts on the input devices are recorded in the design notes ("Input-device noise against its budget"). No run checks the input capacitance budget.
   * - DR-7
     - A weak-inversion pair compresses by 10 % at 13 uA in high gain at ss_cold, which would cut the dynamic range to about 3,100.
     - minor
     - The pair runs at W/L of 20, with gm/Id near 10 at ss_cold.
     - pulse_hg at 50 uA at ss_cold; the model's dynamic range.
     - Met. On the extracted core ``signoff sim signoff/rx_channel.toml pulse_hg --corner ss_cold --at iamp=2u,50u`` gives 7.51 mV/uA at 2 uA and 7.09 mV/uA at 50 uA, 5.6 % of compression. The model's dynamic range is 18,969 or more at every corner (18,969 at ss_hot, 20,507 at ss_cold, bench model of ``signoff run signoff/rx_channel.toml``), against 3,100 in the failing case. Its 10 % error current is 77.4 uA at ss_cold.

Second review: supply rejection, AGC loop and array
---------------------------------------------------

The plan's later part (supply rejection, the automatic gain control loop and the 16-channel array) was reviewed against the built channel by reading and a few short schematic runs, and then fixed. DR-8 is closed by the hardened channel. DR-9 to DR-12 stay open until the AGC loop is built, and DR-13 until the array is built.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-8
     - Neither a Cs split nor a filter on Mp1 reaches 60 uA/V of input-referred supply rejection alone. tia follows 0.22 to 0.31 of vdd up to 20 MHz and 0.72 to 0.89 near 500 MHz.
     - serious
     - Mp1 alone on a local rail behind a series resistor and MOS capacitance, 0.3 of Cs returned to that rail, Mp4 kept on vdd, and the switch's deep n-well ring on the rail.
     - psrr from 1 MHz to 1 GHz at every corner on the extracted core (row supply_rejection of ``signoff run signoff/rx_channel.toml``); noise within 5 % of the channel before the change.
     - Met on the extracted core (``signoff run signoff/rx_channel.toml``, row supply_rejection). The worst input-referred ripple from 1 MHz to 1 GHz is 29.9, 34.1, 24.4, 36.9 and 38.4 uA/V at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 306, 223, 203, 392 and 375 uA/V before. Noise moved by -2.7 % to +0.8 % (141.1 nA at tt, 183.0 nA at ff_hot). The filter's 100 ohm took the 500 uA low-gain pulse to -15.0 % at ss_cold on the schematic, so a pfet first shorted it in low gain. That bypass stepped the rail on every change of gain (DR-19), so it is now held off, and a degenerated gain stage with a higher Rf_lg keeps the low-gain pulse at -11.5 % at ss_cold.
   * - DR-9
     - A 1.1 mA echo with 0.5 ns edges passes 50 dBOhm times its current within 0.5 ns, before any AGC branch can conduct, so a range bound judged on that echo fails.
     - serious
     - Judge the range on the second of two equal echoes 20 ns apart, and state the first echo's compressed peak.
     - AGC range bench over 1 uA to 1.1 mA at every corner.
     - Open. The AGC loop is not built yet.
   * - DR-10
     - A loop that senses inp - inn senses a high-passed signal: with 300 uA held for 200 ns, inp - inn falls by a factor of 3 to 4, the gain climbs through the step and the output undershoots.
     - serious
     - Sense tia against a slow copy of itself, and judge settling on the AGC levels.
     - AGC step and strong-return benches.
     - Open. The AGC loop is not built yet.
   * - DR-11
     - A shared analog gate voltage on one AGC branch gives a gain that moves by about 10 dB between ss_cold and ss_hot, so the readout cannot know the gain.
     - serious
     - Four levels, each branch driven rail to rail by its own comparator, and the four level outputs exported.
     - ac bench printing each level's transimpedance at every corner.
     - Open. The AGC loop is not built yet.
   * - DR-12
     - agc_en with gain_hi low puts the AGC branches across Rf_lg, and Rf_eff of 100 to 140 ohm inverts the transimpedance at ss_cold, as in DR-2.
     - minor
     - Gate agc_en with gain_hi in the cell.
     - Mode-change bench with agc_en high and gain_hi low.
     - Open. The AGC loop is not built yet.
   * - DR-13
     - One aggressor is not the array's worst case: a near target lights several channels, and their photocurrent returns through the photodiodes' common node.
     - minor
     - Light 15 channels around one dark channel, with a package model of the shared supply, ground and common return.
     - Array crosstalk bench.
     - Open. The array is not built yet.

Third review: the AGC loop against the hardened channel
-------------------------------------------------------

The AGC part of the plan was reviewed again once the input stage had its filtered rail, by reading and short schematic runs. DR-14 to DR-18 concern the AGC loop and are recorded with it. DR-19 concerns the static channel and is closed here.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-19
     - A step of Mp1's rail leaves a differential residue of microseconds. Returning to high gain opened the rail bypass, and at ff_hot the output read +8.8 mV at 300 ns and +3.0 mV at 2 us, about 12 times the rms input noise. The blanking bench's 10 mV band hid it.
     - serious
     - The rail never switches. The gain pin's mode change gets rows bounded in 10 ns and in 1 us.
     - mode_change at every corner (rows mode_change and mode_change_glitch of ``signoff run signoff/rx_channel.toml``).
     - Met on the extracted core. The bypass is held off, and the return to high gain settles into 2 mV within 0.17 to 0.26 us and into 10 mV within 3.3 to 6.5 ns, against 0.02 to 1.93 us and 3.7 to 5.1 ns with the bypass (the same bench on the channel before the change). The design notes (section "Gain pin's tail") give the attempts and the figures at each corner.

* Overshoot and undershoot of a pulse
* reads meas_sig (V, transient plot) and meas_tlevel (s, end of the input's flat top), leaves meas_overshoot_pct and meas_undershoot (V)
.control
* clear old results, which a failed meas would keep
unlet meas_overshoot_pct meas_undershoot overshoot_base overshoot_at overshoot_level overshoot_top overshoot_low overshoot_dip

* take the baseline and the level at meas_tlevel above it
let overshoot_base = meas_sig[0]
meas tran overshoot_at find meas_sig at=$&meas_tlevel
let overshoot_level = overshoot_at - overshoot_base

* refuse a level that is not above the baseline
if overshoot_level > 0
  let overshoot_top = vecmax(meas_sig) - overshoot_base
  let meas_overshoot_pct = 100 * (overshoot_top / overshoot_level - 1)

  * take the lowest point from meas_tlevel on, below the baseline or else zero
  let overshoot_low = vecmin(meas_sig + 1e30 * (time lt meas_tlevel))
  let overshoot_dip = overshoot_base - overshoot_low
  let meas_undershoot = (overshoot_dip + abs(overshoot_dip)) / 2
else
  echo "Error: overshoot needs a level above the baseline at meas_tlevel"
end
.endc

* Half-height pulse width
* reads meas_sig (V, transient plot), leaves meas_peak (V) and meas_width (s)
.control
* clear old results, which a failed meas would keep
unlet meas_peak meas_width halfwidth_base halfwidth_top halfwidth_level halfwidth_tmax halfwidth_rise halfwidth_fall

* take baseline, top and half level
let halfwidth_base = meas_sig[0]
let halfwidth_top = vecmax(meas_sig)
let halfwidth_level = (halfwidth_base + halfwidth_top) / 2

* find the first time at the top
let halfwidth_tmax = vecmin(time + 1e30 * (meas_sig lt halfwidth_top))

* find the nearest edges either side
meas tran halfwidth_rise when meas_sig=$&halfwidth_level rise=last to=$&halfwidth_tmax
meas tran halfwidth_fall when meas_sig=$&halfwidth_level fall=1 from=$&halfwidth_tmax

let meas_peak = halfwidth_top - halfwidth_base
let meas_width = halfwidth_fall - halfwidth_rise
.endc

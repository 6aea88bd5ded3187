* Loop gain by double injection
* reads vtian, itian, meas_drive (driving node) and meas_sweep (ac arguments), leaves meas_pm (deg) and meas_funity (Hz)
.control
* clear old results, which a failed meas would keep
unlet meas_pm meas_funity

* inject a voltage in series
alter vtian acmag = 1
alter itian acmag = 0
* Start each run in a new empty plot, so that a failed ac leaves no older vectors to read.
setplot new
ac $meas_sweep
set loopgain_voltage_plot = $curplot
let loopgain_v = v($meas_drive)
let loopgain_i = i(vtian)

* inject a current into the driving node
alter vtian acmag = 0
alter itian acmag = 1
setplot new
ac $meas_sweep
alter itian acmag = 0
let loopgain_v = v($meas_drive)
let loopgain_i = i(vtian)

* combine both runs by Tian's formula
let loopgain_d = 2 * ({$loopgain_voltage_plot}.loopgain_i * loopgain_v - {$loopgain_voltage_plot}.loopgain_v * loopgain_i) + {$loopgain_voltage_plot}.loopgain_v + loopgain_i
let loopgain_t = -1 / (1 - 1 / loopgain_d)

* Scale by the phase of j so that the phase is in degrees whatever units is set to.
let loopgain_mag = mag(loopgain_t)
let loopgain_phase = cph(loopgain_t) * 90 / ph(j(1))

* read the phase at the first fall through unity
meas ac meas_funity when loopgain_mag=1 fall=1
meas ac loopgain_unity_phase find loopgain_phase at=$&meas_funity
let meas_pm = 180 + loopgain_unity_phase
.endc

* Two-pole loop with a loaded break
einvert first 0 in 0 -200
* 1 MHz pole
rfirst first pole 1k
cfirst pole 0 159.1549431p
ebuffer buffered 0 pole 0 1

* 10 MHz pole, set by 10k against the 10k feedback divider
rout buffered drive 10k
cout drive 0 3.183098862p

vtian drive load dc 0 ac 0
itian 0 drive dc 0 ac 0

rtop load in 9k
rbottom in 0 1k

.control
set meas_sweep = ( dec 50 1k 10g )
set meas_drive = drive
.endc

.include $ROOT/benches/meas/loopgain.inc

.control
echo "pm = $&meas_pm"
echo "funity = $&meas_funity"
.endc
.end

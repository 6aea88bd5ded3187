* Photodiode and load fixture
* The deck sets the photocurrent source ipd between pd and 0; current out of iin is light.
vdd vdd 0 {vdd}
cpd pd 0 0.5p
rpd pd iin 20

* gain pin through 1 kOhm, from vgain
rgain gainsrc gain_hi 1k

* comparator load
cloadp outp 0 100f
cloadn outn 0 100f

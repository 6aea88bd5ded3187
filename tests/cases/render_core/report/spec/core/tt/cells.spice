* cells for the run
* rx_core, extracted by Magic
.subckt rx_core a b
.ends rx_core

* cells for the run
* rx_core, extracted by Magic

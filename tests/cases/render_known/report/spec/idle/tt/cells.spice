* cells for the run
.subckt beta_bias a b
.ends

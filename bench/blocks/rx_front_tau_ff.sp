* summing node time constant, ff
.include ../corners/ff.spice
.include rx_front_tau.sp
.end

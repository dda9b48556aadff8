* summing node time constant, ss
.include ../corners/ss.spice
.include rx_front_tau.sp
.end

* summing node time constant, tt
.include ../corners/tt.spice
.include rx_front_tau.sp
.end

* echo tap dac, tt
.include ../corners/tt.spice
.include rx_front_tap.sp
.end

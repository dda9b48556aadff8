* echo tap dac, ss
.include ../corners/ss.spice
.include rx_front_tap.sp
.end

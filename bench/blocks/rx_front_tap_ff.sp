* echo tap dac, ff
.include ../corners/ff.spice
.include rx_front_tap.sp
.end

rx_clock at ff
.include ../corners/ff.spice
.include rx_clock_common.sp
.end

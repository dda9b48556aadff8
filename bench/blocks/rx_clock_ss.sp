rx_clock at ss
.include ../corners/ss.spice
.include rx_clock_common.sp
.end

rx_clock at tt
.include ../corners/tt.spice
.include rx_clock_common.sp
.end

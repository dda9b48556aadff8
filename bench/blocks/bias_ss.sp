bias at ss
.include ../corners/ss.spice
.include bias_common.sp
.end

bias at ff
.include ../corners/ff.spice
.include bias_common.sp
.end

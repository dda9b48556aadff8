bias at tt
.include ../corners/tt.spice
.include bias_common.sp
.end

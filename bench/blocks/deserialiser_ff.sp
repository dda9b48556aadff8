deserialiser at ff
.include ../corners/ff.spice
.include deserialiser_common.sp
.end

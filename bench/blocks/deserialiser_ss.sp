deserialiser at ss
.include ../corners/ss.spice
.include deserialiser_common.sp
.end

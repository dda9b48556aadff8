deserialiser at tt
.include ../corners/tt.spice
.include deserialiser_common.sp
.end

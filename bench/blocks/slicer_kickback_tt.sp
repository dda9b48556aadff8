* slicer kickback, tt
.include ../corners/tt.spice
.include slicer_kickback.sp
.end

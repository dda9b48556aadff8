* slicer kickback, ss
.include ../corners/ss.spice
.include slicer_kickback.sp
.end

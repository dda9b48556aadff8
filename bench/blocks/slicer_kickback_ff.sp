* slicer kickback, ff
.include ../corners/ff.spice
.include slicer_kickback.sp
.end

* slicer decision time, ff
.include ../corners/ff.spice
.include slicer_decision.sp
.end

* slicer decision time, ss
.include ../corners/ss.spice
.include slicer_decision.sp
.end

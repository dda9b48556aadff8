* slicer decision time, tt
.include ../corners/tt.spice
.include slicer_decision.sp
.end

* slicer offset and trim, tt
.include ../corners/tt.spice
.include slicer_offset.sp
.end

* slicer offset and trim, ss
.include ../corners/ss.spice
.include slicer_offset.sp
.end

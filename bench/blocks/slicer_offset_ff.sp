* slicer offset and trim, ff
.include ../corners/ff.spice
.include slicer_offset.sp
.end

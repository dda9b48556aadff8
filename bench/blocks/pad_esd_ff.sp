* pad_esd capacitance, ff
.include ../corners/ff.spice
.include ../../build/xschem/pad_esd.spice
.include pad_esd_body.sp
.end

* pad_esd capacitance, ss
.include ../corners/ss.spice
.include ../../build/xschem/pad_esd.spice
.include pad_esd_body.sp
.end

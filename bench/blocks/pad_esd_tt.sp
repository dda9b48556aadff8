* pad_esd capacitance, tt
.include ../corners/tt.spice
.include ../../build/xschem/pad_esd.spice
.include pad_esd_body.sp
.end

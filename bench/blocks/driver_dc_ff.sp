* tx_driver output impedance against code, ff
.include ../corners/ff.spice
.include ../../build/xschem/tx_driver.spice
.include driver_dc_body.sp
.end

* tx_driver output impedance against code, ss
.include ../corners/ss.spice
.include ../../build/xschem/tx_driver.spice
.include driver_dc_body.sp
.end

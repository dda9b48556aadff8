* tx_driver output impedance against code, tt
.include ../corners/tt.spice
.include ../../build/xschem/tx_driver.spice
.include driver_dc_body.sp
.end

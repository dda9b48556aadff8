* tx_replica balance termination and swing against the pad, tt
.include ../corners/tt.spice
.include ../../build/xschem/tx_driver.spice
.include ../../build/xschem/tx_replica.spice
.param pu_code=16 pd_code=16
.include replica_dc_body.sp
.end

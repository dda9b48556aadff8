* tx_replica balance termination and swing against the pad, ss
.include ../corners/ss.spice
.include ../../build/xschem/tx_driver.spice
.include ../../build/xschem/tx_replica.spice
.param pu_code=25 pd_code=26
.include replica_dc_body.sp
.end

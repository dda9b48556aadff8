* tx_replica balance termination and swing against the pad, ff
.include ../corners/ff.spice
.include ../../build/xschem/tx_driver.spice
.include ../../build/xschem/tx_replica.spice
.param pu_code=9 pd_code=10
.include replica_dc_body.sp
.end

* tx_driver and tx_replica transient, ff
.include ../corners/ff.spice
.param pu_code=9 pd_code=10 balance_code=24
.include driver_tran_body.sp
.end

* tx_driver and tx_replica transient, ss
.include ../corners/ss.spice
.param pu_code=25 pd_code=26 balance_code=31
.include driver_tran_body.sp
.end

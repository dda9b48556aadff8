* tx_driver and tx_replica transient, tt
.include ../corners/tt.spice
.param pu_code=16 pd_code=16 balance_code=27
.include driver_tran_body.sp
.end

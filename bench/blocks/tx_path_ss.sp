TX digital path at ss: serialiser, both muxes and clock buffers
.include ../corners/ss.spice
.include tx_path_common.sp
.end

TX digital path at ff: serialiser, both muxes and clock buffers
.include ../corners/ff.spice
.include tx_path_common.sp
.end

TX digital path at tt: serialiser, both muxes and clock buffers
.include ../corners/tt.spice
.include tx_path_common.sp
.end

.subckt pad_esd pad vdd vss
* Linear stand-in, a capacitor of pad_ff to vss.
Cpad pad vss {pad_ff*1f}
.ends

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 25
.param vdd=1.2

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.temp 125
.param vdd=1.14

* typical corner, mismatch sample of seed 1, as signoff writes it
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=3.3

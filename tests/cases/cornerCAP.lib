* capacitor corners, two sections in the kit's form
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0

.include cap_models.lib
.ENDL cap_typ

.LIB cap_typ_mismatch
.param cap_carea = 9.9E-15
.param cap_cpara  = 9.9
.ENDL cap_typ_mismatch

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.param cap_cpara  = 0.9

.include cap_models.lib
.ENDL cap_bcs

.LIB cap_odd
.param cap_carea = cap_area_norm*2
.param cap_cpara  = 1.0
.ENDL cap_odd

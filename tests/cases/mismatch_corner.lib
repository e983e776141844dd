* corner library with and without mismatch twins

.LIB mos_tt
.param mm_ok=0
.ENDL mos_tt

.LIB mos_tt_mismatch
.param mm_ok=1
.ENDL mos_tt_mismatch

.LIB res_typ
.ENDL res_typ

.LIB res_typ_mismatch
.ENDL res_typ_mismatch

.LIB dio_tt
.ENDL dio_tt

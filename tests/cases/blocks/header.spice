* tt_1p20V_27C
.temp 27

* ---------------------------------------------------------------------------
* continuation.sp   Channel length given on a continuation line
* ---------------------------------------------------------------------------

.subckt split_mirror iin iout vdd
XM1 iin iin vdd vdd sg13_lv_pmos
+ w=1u
* comment between continuation lines
    + l=12u ng=1
XM2 iout iin vdd vdd sg13_lv_pmos w=1u
+ l=4u ng=1
.ends split_mirror

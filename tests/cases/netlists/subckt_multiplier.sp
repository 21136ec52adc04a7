* ---------------------------------------------------------------------------
* subckt_multiplier.sp   Multipliers on project and kit cells
* ---------------------------------------------------------------------------

.subckt unit_cell d g s
XM1 d g s s sg13_lv_nmos w=1u l=1u ng=1
.ends unit_cell

* Multiplier on a kit device is allowed
.subckt array out bias vss
Xcells out  bias vss unit_cell m=4
Xcore  out  bias vss ingot_core M=2
XM9    bias bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4
.ends array

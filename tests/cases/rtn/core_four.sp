* ---------------------------------------------------------------------------
* core_four.sp   Core with four transistors, must be refused
* ---------------------------------------------------------------------------

.subckt ib_core vdd vss pg na nb iref
XMN1   na  na  vss vss  sg13_lv_nmos w=2u l=4u ng=1
XMN2a  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1
XMN2b  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1
XMP1   na  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP2   nb  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XR1    nr  vss vss  rppd w=0.5u l=10u b=0
.ends ib_core

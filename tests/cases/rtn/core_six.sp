* ---------------------------------------------------------------------------
* core_six.sp   Core with six transistors, must be refused
* ---------------------------------------------------------------------------
* XMP3b's gate is not pg, so the output copy splits into two transistors.

.subckt ib_core vdd vss pg na nb iref
XMN1   na  na  vss vss  sg13_lv_nmos w=2u l=4u ng=1
XMN2a  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1
XMN2b  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1
XMP1   na  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP2   nb  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP3a  iref pg vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP3b  iref nb vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XR1    nr  vss vss  rppd w=0.5u l=10u b=0
.ends ib_core

* ---------------------------------------------------------------------------
* core_split.sp   Trapped units with fingers and multipliers
* ---------------------------------------------------------------------------
* The first unit of MN1 has m=2 and the first of MP3 has two fingers, so a
* trap in one finger needs the unit split.

.subckt ib_core vdd vss pg na nb iref
XMN1   na  na  vss vss  sg13_lv_nmos w=2u l=4u ng=1 m=2
XMN2a  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1
XMP1   na  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP2   nb  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP3a  iref pg vdd vdd  sg13_lv_pmos w=4u l=4u ng=2
XMP3b  iref pg vdd vdd  sg13_lv_pmos w=4u l=4u ng=2
XR1    nr  vss vss  rppd w=0.5u l=10u b=0
.ends ib_core

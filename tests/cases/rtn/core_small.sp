* ---------------------------------------------------------------------------
* core_small.sp   Small beta-multiplier for the trap tests
* ---------------------------------------------------------------------------
* beta_small ties pg to nb, so MP2 is the mirror's diode and no OTA is
* needed. XMN2c names its ends the other way round, as extraction may.

.subckt ib_core vdd vss pg na nb iref

* NMOS pair, 1 : 4
XMN1   na  na  vss vss  sg13_lv_nmos w=2u l=4u ng=1
XMN2a  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1
XMN2b  nb  na  nr  vss
+      sg13_lv_nmos w=2u l=4u ng=1
XMN2c  nr  na  nb  vss  sg13_lv_nmos l=4u w=2u
XMN2d  nb  na  nr  vss  sg13_lv_nmos w=2u l=4u ng=1

* PMOS mirror and output copy
XMP1   na  pg  vdd vdd  sg13_lv_pmos w=2u l=4u ng=1
XMP2   NB  PG  VDD VDD  SG13_LV_PMOS W=2U L=4U NG=1
XMP3a  iref pg vdd vdd  sg13_lv_pmos w=2u l=4u ng=1 ; first output unit
XMP3b  iref pg vdd vdd  sg13_lv_pmos w=2u l=4u ng=1

* Degeneration resistor, about 94 kohm
XR1    nr  r1  vss  rppd w=0.5u l=20u b=0
XR2    r1  r2  vss  rppd w=0.5u l=20u b=0
XR3    r2  r3  vss  rppd w=0.5u l=20u b=0
XR4    r3  r4  vss  rppd w=0.5u l=20u b=0
XR5    r4  r5  vss  rppd w=0.5u l=20u b=0
XR6    r5  r6  vss  rppd w=0.5u l=20u b=0
XR7    r6  r7  vss  rppd w=0.5u l=20u b=0
XR8    r7  r8  vss  rppd w=0.5u l=20u b=0
XR9    r8  vss vss  rppd w=0.5u l=20u b=0

.ends ib_core

.subckt beta_small vdd vss iref
Xcore  vdd vss nb na nb iref ib_core
.ends beta_small

* Transistors outside ib_core stay as they are
.subckt decoy d g s
XMD    d   g   s   s    sg13_lv_nmos w=1u l=1u ng=1
.ends decoy

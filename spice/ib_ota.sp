* ---------------------------------------------------------------------------
* ib_ota.sp   Five-transistor OTA holding nb equal to na
* ---------------------------------------------------------------------------
* inp sits on the mirror's diode side, so a rise of inp raises out.

.subckt ib_ota vdd vss inp inn out nbias pdb

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* weak inversion at 0.25 uA; 70 um2 a side keeps the offset and its trap
* shift below MN2's. Two units a side, drawn in common centroid. The
* kit's model gives two 12 um units 17 mV more Vgs than one of 24 um, so
* the units are 14 um wide to keep the tail's 50 mV at ss_m20.
XMAa   da   inp  tail vss  sg13_lv_nmos w=14u l=2.5u ng=1
XMAb   da   inp  tail vss  sg13_lv_nmos w=14u l=2.5u ng=1
XMBa   out  inn  tail vss  sg13_lv_nmos w=14u l=2.5u ng=1
XMBb   out  inn  tail vss  sg13_lv_nmos w=14u l=2.5u ng=1

* ---------------------------------------------------------------------------
* Mirror load
* ---------------------------------------------------------------------------
* W/L 0.5 at 0.25 uA, out rests near pg's level
* two units a side, in common centroid
XML1a  da   da   vdd  vdd  sg13_lv_pmos w=1u l=4u ng=1
XML1b  da   da   vdd  vdd  sg13_lv_pmos w=1u l=4u ng=1
XML2a  out  da   vdd  vdd  sg13_lv_pmos w=1u l=4u ng=1
XML2b  out  da   vdd  vdd  sg13_lv_pmos w=1u l=4u ng=1

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
* two units of the nbias diode, 0.5 uA
XMT1   tail nbias ts  vss  sg13_lv_nmos w=4u l=2u ng=1
XMT2   tail nbias ts  vss  sg13_lv_nmos w=4u l=2u ng=1
* cut in sleep, where the tail path leaked 26 nA at ff_85. Thick oxide,
* since the thin 0.5 um device still let 15.7 nA through; 8 by 0.45 um,
* 0.8 kohm at ss_m20, drops 0.4 mV at the 0.5 uA tail.
XMTS   ts   pdb   vss vss  sg13_hv_nmos w=8u l=0.45u ng=1

.ends ib_ota

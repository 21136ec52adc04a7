* ---------------------------------------------------------------------------
* ib_core.sp   Constant-gm beta-multiplier core, K = 4
* ---------------------------------------------------------------------------
* Branch currents are 0.5 uA each at tt_27. MN1 and MN2 sit at gm/ID near
* 15, MP1 to MP3 near 12 (operating point at tt_27). Each device's W L keeps
* its single-trap step under 0.005 % at ss_m20 (shift 10.4 uV/um2 NMOS,
* 9.1 uV/um2 PMOS), which the rtn bench confirms device by device.

.subckt ib_core vdd vss pg na nb iref nc nz

* ---------------------------------------------------------------------------
* NMOS pair, 1 : 4
* ---------------------------------------------------------------------------
* unit W/L 0.25 at 0.5 uA, 16 um2, 0.65 uV trap shift
XMN1   na  na  vss vss  sg13_lv_nmos w=2u l=8u ng=1
XMN2a  nb  na  nr  vss  sg13_lv_nmos w=2u l=8u ng=1
XMN2b  nb  na  nr  vss  sg13_lv_nmos w=2u l=8u ng=1
XMN2c  nb  na  nr  vss  sg13_lv_nmos w=2u l=8u ng=1
XMN2d  nb  na  nr  vss  sg13_lv_nmos w=2u l=8u ng=1

* ---------------------------------------------------------------------------
* PMOS branch sources and output copy
* ---------------------------------------------------------------------------
* W/L 0.5 at 0.5 uA, 18 um2 keeps MP2's step (2.5 gm/ID) near 0.002 % at ss_m20
XMP1   na  pg  vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
XMP2   nb  pg  vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
* two units, 1 uA into the sink reference diode
XMP3a  iref pg vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
XMP3b  iref pg vdd vdd  sg13_lv_pmos w=3u l=6u ng=1

* ---------------------------------------------------------------------------
* Degeneration resistor
* ---------------------------------------------------------------------------
* 524 squares, about 136 kohm, I R near 70 mV at tt_27
XR1    nr  r1  vss  rppd w=0.5u l=65.5u b=0
XR2    r1  r2  vss  rppd w=0.5u l=65.5u b=0
XR3    r2  r3  vss  rppd w=0.5u l=65.5u b=0
XR4    r3  vss vss  rppd w=0.5u l=65.5u b=0

* ---------------------------------------------------------------------------
* Miller compensation, pg to nb
* ---------------------------------------------------------------------------
* Cc splits the poles of pg and nb. Rz near 1.2 Mohm puts the left-half-
* plane zero near the second pole. nc is a port, because ib_start holds
* Cc's lower plate apart from Rz until the start-up latch clears.

* 0.38 pF, Rz Cc near 0.45 us. Rz is 36 segments of the core resistor's
* length, side by side with it in the drawn array.
XCC    pg  nc       cap_cmim w=16u l=16u
XRZ1   nz  z1  vss  rppd w=0.5u l=65.5u b=0
XRZ2   z1  z2  vss  rppd w=0.5u l=65.5u b=0
XRZ3   z2  z3  vss  rppd w=0.5u l=65.5u b=0
XRZ4   z3  z4  vss  rppd w=0.5u l=65.5u b=0
XRZ5   z4  z5  vss  rppd w=0.5u l=65.5u b=0
XRZ6   z5  z6  vss  rppd w=0.5u l=65.5u b=0
XRZ7   z6  z7  vss  rppd w=0.5u l=65.5u b=0
XRZ8   z7  z8  vss  rppd w=0.5u l=65.5u b=0
XRZ9   z8  z9  vss  rppd w=0.5u l=65.5u b=0
XRZ10  z9  z10 vss  rppd w=0.5u l=65.5u b=0
XRZ11  z10 z11 vss  rppd w=0.5u l=65.5u b=0
XRZ12  z11 z12 vss  rppd w=0.5u l=65.5u b=0
XRZ13  z12 z13 vss  rppd w=0.5u l=65.5u b=0
XRZ14  z13 z14 vss  rppd w=0.5u l=65.5u b=0
XRZ15  z14 z15 vss  rppd w=0.5u l=65.5u b=0
XRZ16  z15 z16 vss  rppd w=0.5u l=65.5u b=0
XRZ17  z16 z17 vss  rppd w=0.5u l=65.5u b=0
XRZ18  z17 z18 vss  rppd w=0.5u l=65.5u b=0
XRZ19  z18 z19 vss  rppd w=0.5u l=65.5u b=0
XRZ20  z19 z20 vss  rppd w=0.5u l=65.5u b=0
XRZ21  z20 z21 vss  rppd w=0.5u l=65.5u b=0
XRZ22  z21 z22 vss  rppd w=0.5u l=65.5u b=0
XRZ23  z22 z23 vss  rppd w=0.5u l=65.5u b=0
XRZ24  z23 z24 vss  rppd w=0.5u l=65.5u b=0
XRZ25  z24 z25 vss  rppd w=0.5u l=65.5u b=0
XRZ26  z25 z26 vss  rppd w=0.5u l=65.5u b=0
XRZ27  z26 z27 vss  rppd w=0.5u l=65.5u b=0
XRZ28  z27 z28 vss  rppd w=0.5u l=65.5u b=0
XRZ29  z28 z29 vss  rppd w=0.5u l=65.5u b=0
XRZ30  z29 z30 vss  rppd w=0.5u l=65.5u b=0
XRZ31  z30 z31 vss  rppd w=0.5u l=65.5u b=0
XRZ32  z31 z32 vss  rppd w=0.5u l=65.5u b=0
XRZ33  z32 z33 vss  rppd w=0.5u l=65.5u b=0
XRZ34  z33 z34 vss  rppd w=0.5u l=65.5u b=0
XRZ35  z34 z35 vss  rppd w=0.5u l=65.5u b=0
XRZ36  z35 nb  vss  rppd w=0.5u l=65.5u b=0

* ---------------------------------------------------------------------------
* na load and pg damper
* ---------------------------------------------------------------------------
* 0.29 pF on na slows the core's positive path through MN2, which raised
* the phase margin by about 8 degrees with a smaller Cc.
XCNA   na  vss      cap_cmim w=14u l=14u
* 0.34 Mohm and 0.38 pF damp pg near the unity-gain frequency
XRD1   pg  d1  vss  rppd w=0.5u l=65.5u b=0
XRD2   d1  d2  vss  rppd w=0.5u l=65.5u b=0
XRD3   d2  d3  vss  rppd w=0.5u l=65.5u b=0
XRD4   d3  d4  vss  rppd w=0.5u l=65.5u b=0
XRD5   d4  d5  vss  rppd w=0.5u l=65.5u b=0
XRD6   d5  d6  vss  rppd w=0.5u l=65.5u b=0
XRD7   d6  d7  vss  rppd w=0.5u l=65.5u b=0
XRD8   d7  d8  vss  rppd w=0.5u l=65.5u b=0
XRD9   d8  d9  vss  rppd w=0.5u l=65.5u b=0
XRD10  d9  rd  vss  rppd w=0.5u l=65.5u b=0
XCD    rd  vss      cap_cmim w=16u l=16u

.ends ib_core

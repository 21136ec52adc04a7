* ---------------------------------------------------------------------------
* ib_baseline.sp   Minimum-size subthreshold beta-multiplier for comparison
* ---------------------------------------------------------------------------
* The usual small beta-multiplier against which the core's single-trap step
* is judged. Every transistor is the kit's minimum device, W = 0.15 um and
* L = 0.13 um (0.0195 um2, about 530 uV per trapped charge NMOS and 470 uV
* PMOS). It has no start-up and no OTA; a bench places it with a .nodeset.
*
* I = n Ut ln(K) / R with n = 1.3 and K = 4 gives 46.6 kohm for 1 uA, or nine
* rppd segments of 0.5 um by 10 um. At that R the minimum-length devices run
* 1.7 uA out of iout: MN1 sits in moderate inversion and drain-induced
* barrier lowering in MP3 and MN2 adds current. Sixteen segments, 84 kohm,
* bring iout to 1.0 uA at tt_27 into a diode load.

.subckt ib_baseline vdd vss iout

* ---------------------------------------------------------------------------
* NMOS pair, 1 : 4
* ---------------------------------------------------------------------------
* MN1 gm/ID near 18 at 0.9 uA, MN2 units near 25 at 0.2 uA each
XMN1   na  na  vss vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2a  nb  na  nr  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2b  nb  na  nr  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2c  nb  na  nr  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2d  nb  na  nr  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* PMOS mirror and output copy
* ---------------------------------------------------------------------------
* MP2 is the mirror's diode, on the degenerated side
XMP1   na  nb  vdd vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2   nb  nb  vdd vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP3   iout nb vdd vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Degeneration resistor
* ---------------------------------------------------------------------------
* 16 segments of 5.2 kohm
XR1  nr  r1  vss  rppd w=0.5u l=10u b=0
XR2  r1  r2  vss  rppd w=0.5u l=10u b=0
XR3  r2  r3  vss  rppd w=0.5u l=10u b=0
XR4  r3  r4  vss  rppd w=0.5u l=10u b=0
XR5  r4  r5  vss  rppd w=0.5u l=10u b=0
XR6  r5  r6  vss  rppd w=0.5u l=10u b=0
XR7  r6  r7  vss  rppd w=0.5u l=10u b=0
XR8  r7  r8  vss  rppd w=0.5u l=10u b=0
XR9  r8  r9  vss  rppd w=0.5u l=10u b=0
XR10 r9  r10 vss  rppd w=0.5u l=10u b=0
XR11 r10 r11 vss  rppd w=0.5u l=10u b=0
XR12 r11 r12 vss  rppd w=0.5u l=10u b=0
XR13 r12 r13 vss  rppd w=0.5u l=10u b=0
XR14 r13 r14 vss  rppd w=0.5u l=10u b=0
XR15 r14 r15 vss  rppd w=0.5u l=10u b=0
XR16 r15 vss vss  rppd w=0.5u l=10u b=0

.ends ib_baseline

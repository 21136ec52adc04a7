* ---------------------------------------------------------------------------
* ib_start.sp   Power-down switches, start-up kick and fast charge
* ---------------------------------------------------------------------------
* pd and fc come from the dvdd domain and may sit 0.24 V below vdd, so the
* local inverters use long, narrow PMOS devices that leak little when their
* gate is a weak high.

.subckt ib_start vdd vss pd fc pg na nb ngate ncas nbias psrc pcas

* ---------------------------------------------------------------------------
* Local inverters on vdd
* ---------------------------------------------------------------------------
* 0.15 um by 8 um, so a pd 0.24 V below vdd leaves it near off at ff_85,
* at the price of about 70 ns on pdb's rise
XIPP   pdb   pd    vdd  vdd  sg13_lv_pmos w=0.15u l=8u ng=1
XIPN   pdb   pd    vss  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
* fc is low in sleep, so this PMOS is fully on there and leaks nothing
XIFP   fcb   fc    vdd  vdd  sg13_lv_pmos w=0.3u l=4u ng=1
XIFN   fcb   fc    vss  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1

* ---------------------------------------------------------------------------
* Power-down switches
* ---------------------------------------------------------------------------
* L = 0.5 um keeps the awake leakage into each line below 0.1 % of its current
XSPG   pg    pdb   vdd  vdd  sg13_lv_pmos w=1u l=0.5u ng=1
XSPS   psrc  pdb   vdd  vdd  sg13_lv_pmos w=2u l=0.5u ng=1
XSPC   pcas  pdb   vdd  vdd  sg13_lv_pmos w=1u l=0.5u ng=1
XSNA   na    pd    vss  vss  sg13_lv_nmos w=1u l=0.5u ng=1
XSNB   nb    pd    vss  vss  sg13_lv_nmos w=1u l=0.5u ng=1
* ngate holds about 9 pF and must reach vss within a short sleep
XSNG   ngate pd    vss  vss  sg13_lv_nmos w=4u l=0.5u ng=1
XSNC   ncas  pd    vss  vss  sg13_lv_nmos w=1u l=0.5u ng=1
XSNT   nbias pd    vss  vss  sg13_lv_nmos w=1u l=0.5u ng=1

* ---------------------------------------------------------------------------
* Cascode and tail bias feeds
* ---------------------------------------------------------------------------
* Copies of MP3 at half its density feed the ncas and nbias diodes straight
* from pg, so that neither line waits for the banks during start-up and the
* cascoded references cannot hold each other off.
XBNC   ncas  pg    vdd  vdd  sg13_lv_pmos w=1.5u l=6u ng=1
XBNT   nbias pg    vdd  vdd  sg13_lv_pmos w=1.5u l=6u ng=1

* ---------------------------------------------------------------------------
* Start-up kick
* ---------------------------------------------------------------------------
* The kick pulls pg down whenever arm is high and pd is low. A weak stack
* pulls arm up, and a copy of MN1 at its density pulls it down
* once the core's current passes a few percent of its final value. na is
* sensed because ngate lags the core by its 9 pF. Every sleep also
* charges arm at once, so a short sleep cannot leave the kick disarmed.
* charges arm within a few ns of pd rising
XKAP   arm   pdb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
* pull-up stack, the start-up residual, 96 nA at tt_27 (operating point)
XKU1   arm   vss   ku1  vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XKU2   ku1   vss   ku2  vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XKU3   ku2   vss   ku3  vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XKU4   ku3   vss   ku4  vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XKU5   ku4   vss   ku5  vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XKU6   ku5   vss   vdd  vdd  sg13_lv_pmos w=0.15u l=10u ng=1
* MN1's density, so it outweighs the pull-up once the core carries a few percent
XKSN   arm   na    vss  vss  sg13_lv_nmos w=1u l=4u ng=1
* a few uA on pg, enough to start the core within 0.2 us
XKP1   pg    arm   kx   vss  sg13_lv_nmos w=0.3u l=2u ng=1
XKP2   kx    pdb   vss  vss  sg13_lv_nmos w=0.5u l=1u ng=1

* ---------------------------------------------------------------------------
* Fast-charge legs on ngate
* ---------------------------------------------------------------------------
* Four legs add 4 uA at the reference density. Each leg copies MP3 at its
* W/L from pg and feeds its own diode, so ngate stands at its final level
* when fc falls. The copies are half MP3's size, because their gates load
* pg, the loop's slow node. The short diodes are 1.46 times wider than the
* sink unit's W/L, which matched their current to the reference's at tt_27.
* The switches are near minimum length, because the charge they inject into
* ngate and psrc at fc release takes the line's own time constant to leave.
XFG0s  fg0   fcb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1
XFG0a  ngate pg    fg0   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG0b  ngate pg    fg0   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG0d  gd0   ngate vss   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFG0t  ngate fc    gd0   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

XFG1s  fg1   fcb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1
XFG1a  ngate pg    fg1   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG1b  ngate pg    fg1   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG1d  gd1   ngate vss   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFG1t  ngate fc    gd1   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

XFG2s  fg2   fcb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1
XFG2a  ngate pg    fg2   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG2b  ngate pg    fg2   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG2d  gd2   ngate vss   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFG2t  ngate fc    gd2   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

XFG3s  fg3   fcb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1
XFG3a  ngate pg    fg3   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG3b  ngate pg    fg3   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG3d  gd3   ngate vss   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFG3t  ngate fc    gd3   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Fast-charge legs on psrc
* ---------------------------------------------------------------------------
* Four NMOS copies, sized as the ngate legs' diodes, pull 4 uA from psrc
* into four extra PMOS diodes near the source unit's W/L.
XFS0t  fs0   fc    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
XFS0n  psrc  ngate fs0   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFS0d  sd0   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS0s  psrc  fcb   sd0   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

XFS1t  fs1   fc    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
XFS1n  psrc  ngate fs1   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFS1d  sd1   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS1s  psrc  fcb   sd1   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

XFS2t  fs2   fc    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
XFS2n  psrc  ngate fs2   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFS2d  sd2   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS2s  psrc  fcb   sd2   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

XFS3t  fs3   fc    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
XFS3n  psrc  ngate fs3   vss  sg13_lv_nmos w=2.2u l=4u ng=1
XFS3d  sd3   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS3s  psrc  fcb   sd3   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWPB   pdb   vss  cparasitic c=5f
XWFB   fcb   vss  cparasitic c=5f
XWAR   arm   vss  cparasitic c=2f

.ends ib_start

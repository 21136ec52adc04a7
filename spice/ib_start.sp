* ---------------------------------------------------------------------------
* ib_start.sp   Power-down switches, start-up kick and fast charge
* ---------------------------------------------------------------------------
* pd and fc come from the dvdd domain and may sit 0.24 V below vdd, so the
* local inverters use long, narrow PMOS devices that leak little when their
* gate is a weak high. The NMOS switches that pd holds on through sleep are
* thick oxide, so that their gates draw no tunnelling current from dvdd.

.subckt ib_start vdd vss pd fc pg na nb ngate ncas nbias psrc pcas nc nz pdb ready

* ---------------------------------------------------------------------------
* Local inverters on vdd
* ---------------------------------------------------------------------------
* 0.15 um by 8 um, so a pd 0.24 V below vdd leaves it near off at ff_85,
* at the price of about 70 ns on pdb's rise. It stays thin: a thick-oxide
* device cut its 2.9 nA there, but pdb then rose twice as fast at ff_m20,
* and with XIFP also thick the wake bench's third wake took 3.4 us in
* place of 2.5 us.
XIPP   pdb   pd    vdd  vdd  sg13_lv_pmos w=0.15u l=8u ng=1
* thick oxide, since pd holds it on through sleep; 1 by 0.45 um matches
* the thin 0.3 by 0.5 um device's 6 kohm at ss_m20
XIPN   pdb   pd    vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
* fc is low in sleep, so this PMOS is fully on there; its gate draws
* 0.43 nA from vdd at ff_85. It stays thin for the reason XIPP gives.
XIFP   fcb   fc    vdd  vdd  sg13_lv_pmos w=0.3u l=4u ng=1
* thick oxide, since fcb is high in sleep and a thin 0.5 um device leaked
* 5.6 nA at ff_85; 1 by 0.45 um matches the thin device's 6 kohm
XIFN   fcb   fc    vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Power-down switches
* ---------------------------------------------------------------------------
* L = 0.5 um keeps the awake leakage into each line below 0.1 % of its current.
* They stay thin although their gates draw 1 nA from vdd in sleep at ff_85:
* thick-oxide pull-ups let go at a lower pdb, and the wake bench's third
* wake then took 3.6 us in place of 2.5 us at ff_m20.
XSPG   pg    pdb   vdd  vdd  sg13_lv_pmos w=1u l=0.5u ng=1
XSPS   psrc  pdb   vdd  vdd  sg13_lv_pmos w=2u l=0.5u ng=1
XSPC   pcas  pdb   vdd  vdd  sg13_lv_pmos w=1u l=0.5u ng=1
* The NMOS switches are on through sleep, so they are thick oxide: a thin
* gate drew 4.8 nA per um2 from pd, and so from dvdd, at ff_85.
* 2 by 0.45 um, 3.2 kohm at ss_m20, ns on each line's capacitance
XSNA   na    pd    vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
XSNB   nb    pd    vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
* ngate holds about 9 pF and must reach vss within a 250 ns sleep:
* 8 by 0.45 um, 0.8 kohm and 0.2 mA at ss_m20, under 50 ns to 1 %
XSNG   ngate pd    vss  vss  sg13_hv_nmos w=8u l=0.45u ng=1
XSNC   ncas  pd    vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
XSNT   nbias pd    vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Cascode and tail bias feeds
* ---------------------------------------------------------------------------
* Copies of MP3 feed the ncas and nbias diodes straight from pg, so that
* neither line waits for the banks during start-up and the cascoded
* references cannot hold each other off. ncas's is at half MP3's density.
XBNC   ncas  pg    vdd   vdd  sg13_lv_pmos w=1.5u l=6u ng=1

* nbias's feed is two halves at a quarter of MP3's density. Once ready is
* latched, the second half is cut, and the OTA's tail units, copies of
* the nbias diode, carry half their current until pd restores it.
XBNT   nbias pg    vdd   vdd  sg13_lv_pmos w=0.75u l=6u ng=1
XBNH   bnh   pg    vdd   vdd  sg13_lv_pmos w=0.75u l=6u ng=1
* The cut sits at the drain, so the half's gate loads pg alike in both
* modes. Thick oxide, since full sits at vdd through sleep. Twenty
* fingers of 0.3 by 0.45 um, each one a copy of the replica's unit.
XBNS   bnh   full  nbias vss  sg13_hv_nmos w=6u l=0.45u ng=20

* ---------------------------------------------------------------------------
* Ramp of the half's cut
* ---------------------------------------------------------------------------
* An abrupt cut moves every output by about 2 % for 1 to 2 us, so the
* cut is spread over a few us. Until ready, a feed from pg holds full on
* a thick replica of XBNS, full = nbias + Vgs(replica), where XBNS passes
* the half with little to spare. Once ready is latched, the feed is
* steered into the sink mirror, and a constant sink switched in by ready
* discharges full's MIM, so that XBNS's current falls off with a time
* constant of 1.7 to 3.4 us. The sink and the feed copy pg, so both
* follow the core.

* replica, two units in series, about 1/40 of XBNS at the same Vgs;
* 6 nA puts XBNS 1.1 to 1.6 times above the half's current
XBR1   full  full  repmid vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XBR2   repmid full repsrc vss sg13_hv_nmos w=0.3u l=0.45u ng=1
* off in sleep, where nbias is at vss and full at vdd
XBRS   repsrc pdb  nbias vss  sg13_hv_nmos w=1u l=0.45u ng=1

* feed, four 0.3 by 10 um copies of MP3 in series, 0.066 of the half;
* 0.3 um copies of pg follow XBNH within 12 % over the corners, where
* 0.15 um copies spread by twice that
XBU1   feed1 pg    vdd   vdd  sg13_lv_pmos w=0.3u l=10u ng=1
XBU2   feed2 pg    feed1 vdd  sg13_lv_pmos w=0.3u l=10u ng=1
XBU3   feed3 pg    feed2 vdd  sg13_lv_pmos w=0.3u l=10u ng=1
XBU4   feed  pg    feed3 vdd  sg13_lv_pmos w=0.3u l=10u ng=1
* The feed is steered, not cut: cutting it moved its drain and pulled
* charge from pg. Thick oxide, since ready may sit 0.24 V below vdd.
XBUQ   full  ready feed  vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1
XBUT   mirror ready feed vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* sink mirror, two 0.3 by 10 um copies of MP3 in series into eight
* diode units, one unit on full; its own gate node keeps the sink's
* triode charge off the bias lines
XBP1   mirror1 pg  vdd   vdd  sg13_lv_pmos w=0.3u l=10u ng=1
XBP2   mirror pg   mirror1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
XBMD   mirror mirror vss vss  sg13_lv_nmos w=4u l=4u ng=8
XBMK   sinkd mirror vss   vss  sg13_lv_nmos w=0.5u l=4u ng=1
* The sink acts only once ready is latched. With the sink on before
* ready as well, full had a second operating point at ss_85, 0.35 V with
* XBNS off, where XBUQ passed the feed only at a low source. In sleep
* the switch also keeps the thin unit off full, which drew 3.2 nA there
* at ff_85. Thick oxide, since ready comes from dvdd.
XBMS   full  ready sinkd vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* 0.31 pF against a sink of 2.3 nA (ss_m20) to 6.9 nA (ff_85)
XBC    full  vss   cap_cmim w=14u l=14u

* full back at vdd in sleep, so that XBNS passes the half early in the
* wake; thick oxide, since pdb is low through sleep
XBPH   full  pdb   vdd   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Tail feed while armed
* ---------------------------------------------------------------------------
* pg sits above its final level until the loop closes, so the feed from
* pg leaves the OTA's tail starved at the hand-off. While the kick is armed
* a long PMOS adds a feed of its own into nbias. It is off once the latch
* clears, and the thick-oxide switch cuts it in sleep, where arm is high.

* thick oxide, off in sleep even with pd 0.24 V below vdd; 1 by 0.45 um
* drops little beside the long feed device
XTS    ts1   pd    vdd   vdd  sg13_hv_pmos w=1u l=0.45u ng=1
* 0.15 by 10 um put nbias 10 to 44 mV above its level while armed at the
* cold corners; 0.3 um put it 44 to 61 mV above
XTL    nbias armb  ts1   vdd  sg13_lv_pmos w=0.15u l=10u ng=1

* ---------------------------------------------------------------------------
* Start-up latch
* ---------------------------------------------------------------------------
* arm is set by every sleep and cleared once per wake, so the kick cannot
* fire again while awake, whatever the core does after it.

* set in sleep; thin, since its gate draws 0.02 nA there at ff_85
XLS    arm   pdb   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* minimum inverter, since arm changes only once a wake. XLIN is on
* through sleep, but its 0.04 um2 gate draws 0.05 nA at ff_85.
XLIP   armb  arm   vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XLIN   armb  arm   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* holds arm low once cleared; the pdb device stacks it off in sleep
XLFN   arm   armb  lf    vss  sg13_lv_nmos w=0.15u l=1u ng=1
* thick oxide, so the stack leaks near nothing while XLS holds arm high;
* 0.3 by 0.45 um, 25 kohm at ss_m20, near the thin 0.15 by 1 um's 20 kohm
XLFS   lf    pdb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u ng=1

* Keeper, 0.08 to 0.34 of the final branch current. Its long devices take
* their gate from pd, so that they are off and free of gate current in sleep.
* XLK0 is on there, with 0.006 nA of gate current at ff_85.
XLK0   arm   armb  lk0   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XLK1   lk0   pd    lk1   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XLK2   lk1   pd    lk2   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XLK3   lk2   pd    lk3   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XLK4   lk3   pd    lk4   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XLK5   lk4   pd    vdd   vdd  sg13_lv_pmos w=0.15u l=10u ng=1

* clear, once the wake timer has run and na carries current
* long, so that the na device below sets the clear strength
XLRT   arm   tw    lr    vss  sg13_lv_nmos w=0.3u l=2u ng=1
* W/L 2, several times MN1's, so the clear never waits on a slow corner
XLRS   lr    na    lrcut vss  sg13_lv_nmos w=2u l=1u ng=1
* cuts the clear path in sleep, where it leaked 3 nA at ff_85; thick
* oxide for its lower off-state leakage, 8 by 0.45 um, 0.8 kohm at ss_m20, so XLRS's clear current of a
* few uA loses only a few mV
XLRC   lrcut pdb   vss   vss  sg13_hv_nmos w=8u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Wake timer
* ---------------------------------------------------------------------------
* the clear comes 0.17 to 0.4 us after wake, once pg and na have pinned
XWP1   tw    pd    wp1   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XWP2   wp1   pd    wp2   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
XWP3   wp2   pd    vdd   vdd  sg13_lv_pmos w=0.15u l=10u ng=1
* resets the timer in sleep; 0.1 pF against three 0.15 by 10 um PMOS
* sets its time. Thick oxide, since pd holds it on; 0.3 by 0.45 um,
* 25 kohm at ss_m20, resets the 0.1 pF in a few ns.
XWN    tw    pd    vss   vss  sg13_hv_nmos w=0.3u l=0.45u ng=1
XCW    tw    vss   cap_cmim w=8u l=8u

* ---------------------------------------------------------------------------
* Start-up kick
* ---------------------------------------------------------------------------
* While armed, a resistor draws a bounded current from pg into na, a PMOS
* diode holds pg near its final level, and nb is tied to na. The core then
* sits close to its final state with the loop open, so that Cc, whose lower
* plate follows na meanwhile, takes its awake charge before the loop closes.

* 390 um of rppd, so the kick tracks the core's I R
XKR1   pg    kr1   vss   rppd w=0.5u l=130u b=0
XKR2   kr1   kr2   vss   rppd w=0.5u l=130u b=0
XKR3   kr2   kx    vss   rppd w=0.5u l=130u b=0
* 0.5 by 0.5 um, small beside the resistor, which sets the kick current
XKP1   kx    arm   ky    vss  sg13_lv_nmos w=0.5u l=0.5u ng=1
* stacked, so that each holds part of the drop in sleep; 0.13 um devices
* leaked less but their gates slowed the loop (design notes 2.3)
XKP2   ky    pdb   kz    vss  sg13_lv_nmos w=0.5u l=1u ng=1
XKP3   kz    pdb   na    vss  sg13_lv_nmos w=0.5u l=1u ng=1

* pg diode, 1.3 times MP1's W/L, which put pg nearest its final level
* over the five corners at the release
XPD    pg    pg    pds   vdd  sg13_lv_pmos w=2u l=3u ng=1
* short and 1 um wide, so it drops little beside the diode; on in sleep,
* where its gate draws 0.1 nA at ff_85
XPDS   pds   armb  vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* nb tied to na; minimum size, it carries only their offset. On in sleep,
* where its gate draws 0.12 nA at ff_85.
XNS    nb    arm   na    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Compensation capacitor switches
* ---------------------------------------------------------------------------
* Cc is shorted in sleep, follows na while armed and joins Rz once the
* latch clears. The off switches between vdd and vss levels in sleep are
* stacked 1 um devices, because a single 0.5 um one leaked 12 nA at ff_85.
* 0.13 um devices here and in the kick would leak 7.7 nA less, but the
* on switches' gate area loads na and Rz: without it the loop's unity-gain
* frequency fell 7 % at ff_m20.

* Cc shorted in sleep; minimum size, it only equalises the plates. Its
* gate draws 0.02 nA there at ff_85.
XCS    nc    pdb   pg    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* lower plate on na while armed, 1 um wide so that it follows na
* within the kick
XCA    nc    arm   ca    vss  sg13_lv_nmos w=1u l=0.13u ng=1
XCB    ca    pdb   cb    vss  sg13_lv_nmos w=1u l=1u ng=1
XCE    cb    pdb   na    vss  sg13_lv_nmos w=1u l=1u ng=1

* lower plate on Rz once cleared
XCZ    nc    armb  cz    vss  sg13_lv_nmos w=1u l=1u ng=1
XCY    cz    armb  nz    vss  sg13_lv_nmos w=1u l=1u ng=1

* ---------------------------------------------------------------------------
* Fast-charge legs on ngate
* ---------------------------------------------------------------------------
* Four legs add 4 uA at the reference density. Each leg copies MP3 at its
* W/L from pg and feeds its own diode, so ngate stands at its final level
* when fc falls. The copies are half MP3's size, because their gates load
* pg, the loop's slow node. The short diodes have 1.6 times the sink unit's
* W/L, which centred ngate's level at fc release over the five corners.
* The switches are near minimum length and 0.3 um wide, because the charge
* they inject into ngate and psrc at fc release takes the line's own time
* constant to leave.
* Each PMOS switch sits between its copies and ngate, so that the copies
* hold the node above it at vdd while fc is low. Between vdd and the
* copies, that node was set by the switch's off leakage alone, and its
* level moved the outputs by 18 ppm between operating points at ss_85.
XFG0a  fg0   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG0b  fg0   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG0s  ngate fcb   fg0   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XFG0d  gd0   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFG0t  ngate fc    gd0   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

XFG1a  fg1   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG1b  fg1   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG1s  ngate fcb   fg1   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XFG1d  gd1   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFG1t  ngate fc    gd1   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

XFG2a  fg2   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG2b  fg2   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG2s  ngate fcb   fg2   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XFG2d  gd2   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFG2t  ngate fc    gd2   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

XFG3a  fg3   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG3b  fg3   pg    vdd   vdd  sg13_lv_pmos w=1.5u l=3u ng=1
XFG3s  ngate fcb   fg3   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XFG3d  gd3   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFG3t  ngate fc    gd3   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Fast-charge legs on psrc
* ---------------------------------------------------------------------------
* Four NMOS copies, sized as the ngate legs' diodes, pull 4 uA from psrc
* into four extra PMOS diodes near the source unit's W/L. Each switch sits
* above its copy, which holds the node between them at vss while fc is
* low. Below the copy, that node was set by the switch's off leakage alone
* and settled to levels 6 to 78 mV apart between operating points at
* ss_85, which moved the outputs by up to 54 ppm.
XFS0t  psrc  fc    fs0   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XFS0n  fs0   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFS0d  sd0   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS0s  psrc  fcb   sd0   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

XFS1t  psrc  fc    fs1   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XFS1n  fs1   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFS1d  sd1   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS1s  psrc  fcb   sd1   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

XFS2t  psrc  fc    fs2   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XFS2n  fs2   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFS2d  sd2   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS2s  psrc  fcb   sd2   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

XFS3t  psrc  fc    fs3   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XFS3n  fs3   ngate vss   vss  sg13_lv_nmos w=1.6u l=4u ng=1
XFS3d  sd3   psrc  vdd   vdd  sg13_lv_pmos w=4.85u l=3u ng=1
XFS3s  psrc  fcb   sd3   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWPB   pdb   vss  cparasitic c=5f
XWFB   fcb   vss  cparasitic c=5f
XWAR   arm   vss  cparasitic c=10f
XWAB   armb  vss  cparasitic c=10f
* the half tail's ramp; without them the transient's step collapsed at
* ready's edge at fs_85 and ff_85_wcs, where the feed hangs between two
* switches for a moment
XWFD   feed   vss  cparasitic c=2f
XWMR   mirror vss  cparasitic c=2f
XWSK   sinkd  vss  cparasitic c=2f
XWRM   repmid vss  cparasitic c=1f
XWRS   repsrc vss  cparasitic c=2f
XWBH   bnh    vss  cparasitic c=2f

.ends ib_start

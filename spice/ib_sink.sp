* ---------------------------------------------------------------------------
* ib_sink.sp   Cascoded NMOS sink bank and its bias
* ---------------------------------------------------------------------------
* One mirror unit is a series stack of three W = 6 um, L = 8 um devices
* (144 um2, W/L 0.25), gm/ID near 15 at 1 uA and tt_27, 0.5 % sigma. W/L
* is low enough that the reference diode, whose drain can stand no higher
* than its gate, stays 50 mV out of saturation at ff_85, where the
* threshold is lowest.

.subckt ib_sink vdd vss iref isref ipcas incas intail ngate ncas nbias
+ isnk0 isnk1 isnk2 isnk3

* ---------------------------------------------------------------------------
* Reference diode, fed by iref
* ---------------------------------------------------------------------------
* iref and ngate are one net, joined by the top subcircuit. The reference
* has no cascode, because its drain can stand no higher than its own gate.
XMRa   iref  ngate r1   vss  sg13_lv_nmos w=6u l=8u ng=1
XMRb   r1    ngate r2   vss  sg13_lv_nmos w=6u l=8u ng=1
XMRc   r2    ngate vss  vss  sg13_lv_nmos w=6u l=8u ng=1

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* cascode deep in weak inversion, W/L 20 at 1 uA, for the least Vdsat at
* ss_85, where the load leaves the output lowest
XMC0   isnk0 ncas  k0   vss  sg13_lv_nmos w=10u l=0.5u ng=1
XMO0a  k0    ngate m0   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO0b  m0    ngate n0   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO0c  n0    ngate vss  vss  sg13_lv_nmos w=6u l=8u ng=1

XMC1   isnk1 ncas  k1   vss  sg13_lv_nmos w=10u l=0.5u ng=1
XMO1a  k1    ngate m1   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO1b  m1    ngate n1   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO1c  n1    ngate vss  vss  sg13_lv_nmos w=6u l=8u ng=1

XMC2   isnk2 ncas  k2   vss  sg13_lv_nmos w=10u l=0.5u ng=1
XMO2a  k2    ngate m2   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO2b  m2    ngate n2   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO2c  n2    ngate vss  vss  sg13_lv_nmos w=6u l=8u ng=1

XMC3   isnk3 ncas  k3   vss  sg13_lv_nmos w=10u l=0.5u ng=1
XMO3a  k3    ngate m3   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO3b  m3    ngate n3   vss  sg13_lv_nmos w=6u l=8u ng=1
XMO3c  n3    ngate vss  vss  sg13_lv_nmos w=6u l=8u ng=1

* ---------------------------------------------------------------------------
* Copies into the source bank
* ---------------------------------------------------------------------------
* full unit with the outputs' cascode, 1 uA into psrc, so the source bank
* copies the outputs' current and not the reference's
XMCS   isref ncas  ks   vss  sg13_lv_nmos w=10u l=0.5u ng=1
XMSa   ks    ngate ms   vss  sg13_lv_nmos w=6u l=8u ng=1
XMSb   ms    ngate ns   vss  sg13_lv_nmos w=6u l=8u ng=1
XMSc   ns    ngate vss  vss  sg13_lv_nmos w=6u l=8u ng=1
* quarter unit, 0.25 uA into the source bank's cascode replica
XMPa   ipcas ngate mp   vss  sg13_lv_nmos w=1.25u l=10u ng=1
XMPb   mp    ngate vss  vss  sg13_lv_nmos w=1.25u l=10u ng=1

* ---------------------------------------------------------------------------
* Cascode bias replica
* ---------------------------------------------------------------------------
* incas and ncas, intail and nbias are joined by the top subcircuit.
* A quarter-width copy of the output cascode at the outputs' density stands
* on rppd, so the units' drains sit at 3.4 times the core's I R above vss.
* That level is near proportional to absolute temperature, as is the units'
* saturation voltage, and it follows the core's resistor corner.
XMNC   incas ncas  nq   vss  sg13_lv_nmos w=2.5u l=0.5u ng=1
* 0.94 Mohm at 0.25 uA, 235 mV at tt_27
XRN1   nq    nq1   vss  rppd w=0.5u l=300u b=0
XRN2   nq1   nq2   vss  rppd w=0.5u l=300u b=0
XRN3   nq2   nq3   vss  rppd w=0.5u l=300u b=0
XRN4   nq3   nq4   vss  rppd w=0.5u l=300u b=0
XRN5   nq4   nq5   vss  rppd w=0.5u l=300u b=0
XRN6   nq5   vss   vss  rppd w=0.5u l=300u b=0

* ---------------------------------------------------------------------------
* OTA tail bias diode
* ---------------------------------------------------------------------------
* intail and nbias are one net; 0.25 uA, half of the tail
XMNB   intail nbias vss  vss  sg13_lv_nmos w=4u l=2u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWNG   ngate vss  cparasitic c=30f
XWNC   ncas  vss  cparasitic c=10f
XWNB   nbias vss  cparasitic c=5f

.ends ib_sink

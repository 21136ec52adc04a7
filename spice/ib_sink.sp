* ---------------------------------------------------------------------------
* ib_sink.sp   Cascoded NMOS sink bank and its bias diodes
* ---------------------------------------------------------------------------
* One mirror unit is a series stack of two W = 7.5 um, L = 10 um devices
* (150 um2, W/L 0.375), gm/ID near 13 at 1 uA and tt_27, 0.45 % sigma.
* The reference and the copy into the source bank carry the outputs'
* cascode, so every unit sees the same drain voltage.

.subckt ib_sink vdd vss iref isref ipcas incas intail ngate ncas nbias
+ isnk0 isnk1 isnk2 isnk3

* ---------------------------------------------------------------------------
* Reference diode, fed by iref
* ---------------------------------------------------------------------------
* iref and ngate are one net, joined by the top subcircuit
XMRC   iref  ncas  kr   vss  sg13_lv_nmos w=5u l=0.5u ng=1
XMRa   kr    ngate sr   vss  sg13_lv_nmos w=7.5u l=10u ng=1
XMRb   sr    ngate vss  vss  sg13_lv_nmos w=7.5u l=10u ng=1

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* cascode deep in weak inversion, W/L 10 at 1 uA, small gate area on ncas
XMC0   isnk0 ncas  k0   vss  sg13_lv_nmos w=5u l=0.5u ng=1
XMO0a  k0    ngate s0   vss  sg13_lv_nmos w=7.5u l=10u ng=1
XMO0b  s0    ngate vss  vss  sg13_lv_nmos w=7.5u l=10u ng=1

XMC1   isnk1 ncas  k1   vss  sg13_lv_nmos w=5u l=0.5u ng=1
XMO1a  k1    ngate s1   vss  sg13_lv_nmos w=7.5u l=10u ng=1
XMO1b  s1    ngate vss  vss  sg13_lv_nmos w=7.5u l=10u ng=1

XMC2   isnk2 ncas  k2   vss  sg13_lv_nmos w=5u l=0.5u ng=1
XMO2a  k2    ngate s2   vss  sg13_lv_nmos w=7.5u l=10u ng=1
XMO2b  s2    ngate vss  vss  sg13_lv_nmos w=7.5u l=10u ng=1

XMC3   isnk3 ncas  k3   vss  sg13_lv_nmos w=5u l=0.5u ng=1
XMO3a  k3    ngate s3   vss  sg13_lv_nmos w=7.5u l=10u ng=1
XMO3b  s3    ngate vss  vss  sg13_lv_nmos w=7.5u l=10u ng=1

* ---------------------------------------------------------------------------
* Copies into the source bank
* ---------------------------------------------------------------------------
* full unit, 1 uA into psrc, sized as the reference for 0.45 %
XMSC   isref ncas  ks   vss  sg13_lv_nmos w=5u l=0.5u ng=1
XMSa   ks    ngate ss   vss  sg13_lv_nmos w=7.5u l=10u ng=1
XMSb   ss    ngate vss  vss  sg13_lv_nmos w=7.5u l=10u ng=1
* quarter unit, 0.25 uA into the PMOS cascode diode
XMPa   ipcas ngate sp   vss  sg13_lv_nmos w=1.875u l=10u ng=1
XMPb   sp    ngate vss  vss  sg13_lv_nmos w=1.875u l=10u ng=1

* ---------------------------------------------------------------------------
* Bias diodes
* ---------------------------------------------------------------------------
* incas and ncas, intail and nbias are joined by the top subcircuit
* ncas diode at 0.25 uA, W/L 0.02, sits about 0.3 V above the cascodes' Vgs
XMNC   incas ncas  vss  vss  sg13_lv_nmos w=0.2u l=10u ng=1
* OTA tail diode at 0.25 uA, half of the tail
XMNB   intail nbias vss  vss  sg13_lv_nmos w=4u l=2u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWNG   ngate vss  cparasitic c=30f
XWNC   ncas  vss  cparasitic c=10f
XWNB   nbias vss  cparasitic c=5f

.ends ib_sink

* ---------------------------------------------------------------------------
* ib_source.sp   Cascoded PMOS source bank and its bias
* ---------------------------------------------------------------------------
* One mirror unit is W = 10 um, L = 6 um (60 um2, W/L 1.67), gm/ID near 14
* at 1 uA and tt_27, 0.4 % sigma. The reference carries the outputs'
* cascode, so that the reference unit and the outputs see the same
* source-drain voltage and the bank copies its input current exactly.

.subckt ib_source vdd vss isref ipcas psrc pcas
+ isrc0 isrc1 isrc2 isrc3

* ---------------------------------------------------------------------------
* Reference diode, fed by isref
* ---------------------------------------------------------------------------
* isref and psrc are one net, joined by the top subcircuit. The cascode
* stays saturated, by 15 to 39 mV over the five corners, because pcas sits
* 100 mV nearer vdd than a true replica would put it.
XMRC   isref pcas  kr   vdd  sg13_lv_pmos w=5u l=0.5u ng=1
XMR    kr    psrc  vdd  vdd  sg13_lv_pmos w=10u l=6u ng=1

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* cascode in weak inversion, W/L 10 at 1 uA, small gate area on pcas
XMC0   isrc0 pcas  k0   vdd  sg13_lv_pmos w=5u l=0.5u ng=1
XMO0   k0    psrc  vdd  vdd  sg13_lv_pmos w=10u l=6u ng=1

XMC1   isrc1 pcas  k1   vdd  sg13_lv_pmos w=5u l=0.5u ng=1
XMO1   k1    psrc  vdd  vdd  sg13_lv_pmos w=10u l=6u ng=1

XMC2   isrc2 pcas  k2   vdd  sg13_lv_pmos w=5u l=0.5u ng=1
XMO2   k2    psrc  vdd  vdd  sg13_lv_pmos w=10u l=6u ng=1

XMC3   isrc3 pcas  k3   vdd  sg13_lv_pmos w=5u l=0.5u ng=1
XMO3   k3    psrc  vdd  vdd  sg13_lv_pmos w=10u l=6u ng=1

* ---------------------------------------------------------------------------
* Cascode bias replica, fed by ipcas
* ---------------------------------------------------------------------------
* ipcas and pcas are joined by the top subcircuit. A unit and a cascode,
* both diode connected, carry a quarter of the outputs' current. Their
* quarter density puts pcas about 100 mV nearer vdd than a true replica
* would, which keeps the NMOS copy below it saturated at ss_85 and still
* leaves every output unit more than 50 mV out of saturation.
XMPU   pu    pu    vdd  vdd  sg13_lv_pmos w=10u l=6u ng=1
XMPC   ipcas pcas  pu   vdd  sg13_lv_pmos w=5u l=0.5u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWPS   psrc  vss  cparasitic c=20f
XWPC   pcas  vss  cparasitic c=10f

.ends ib_source

* ---------------------------------------------------------------------------
* loads.sp   Next stages of the eight outputs
* ---------------------------------------------------------------------------
* Each sinking output sees a PMOS diode on the load supply vld and each
* sourcing output an NMOS diode, through a 0 V probe, with 0.2 pF of wire.

Vs0    s0    m0    0
Vs1    s1    m1    0
Vs2    s2    m2    0
Vs3    s3    m3    0
XL0    m0    m0    vld   vld  sg13_lv_pmos w=2u l=2u
XL1    m1    m1    vld   vld  sg13_lv_pmos w=2u l=2u
XL2    m2    m2    vld   vld  sg13_lv_pmos w=2u l=2u
XL3    m3    m3    vld   vld  sg13_lv_pmos w=2u l=2u
Vo0    p0    o0    0
Vo1    p1    o1    0
Vo2    p2    o2    0
Vo3    p3    o3    0
XN0    p0    p0    0     0    sg13_lv_nmos w=2u l=2u
XN1    p1    p1    0     0    sg13_lv_nmos w=2u l=2u
XN2    p2    p2    0     0    sg13_lv_nmos w=2u l=2u
XN3    p3    p3    0     0    sg13_lv_nmos w=2u l=2u
XW0    s0    0     cparasitic c=200f
XW1    s1    0     cparasitic c=200f
XW2    s2    0     cparasitic c=200f
XW3    s3    0     cparasitic c=200f
XW4    o0    0     cparasitic c=200f
XW5    o1    0     cparasitic c=200f
XW6    o2    0     cparasitic c=200f
XW7    o3    0     cparasitic c=200f

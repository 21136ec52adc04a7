* ---------------------------------------------------------------------------
* good.sp   Netlist that meets the length and multiplier rules
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

.param lmain=5u
.param llong={2*lmain}

.subckt good_mirror iin iout vss vdd
XM1 iin  iin vss vss sg13_lv_nmos w=2u l=10u    ng=1
XM2 iout iin vss vss sg13_lv_nmos w=2u l=1e-5   ng=1 m=4
XM3 vdd  iin vss vss sg13_lv_nmos w=2u l=9.5u   ng=1
XM4 vdd  vdd iout iout sg13_hv_pmos w=2u l={lmain} ng=1
XM5 vdd  vdd iout iout sg13_lv_pmos w=2u l={llong} ng=1
XM6 vdd  vdd iout iout sg13_lv_pmos w=2u
+ l=4u ng=1 ; inline comment l=20u
XR1 iin vss bn rppd w=0.5u l=40u b=0
.ends good_mirror

Xmirror in out 0 vdd good_mirror
V1 vdd 0 1.2
I1 vdd in 1u

.control
set num_threads=1
op
print v(out)
.endc
.end

* ---------------------------------------------------------------------------
* long_channel.sp   Mirror with a 12 um channel, breaks the length rule
* ---------------------------------------------------------------------------

.subckt long_mirror iin iout vss
XM1 iin  iin vss vss sg13_lv_nmos w=2u l=12u ng=1
XM2 iout iin vss vss sg13_lv_nmos w=2u l=2u  ng=1
.ends long_mirror

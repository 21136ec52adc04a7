* ---------------------------------------------------------------------------
* unparsed.sp   Channel lengths that cannot be evaluated statically
* ---------------------------------------------------------------------------

.param lfixed=4u

.subckt sized_pair d1 d2 g s lsub=2u
XM1 d1 g s s sg13_lv_nmos w=1u l={lsub} ng=1
XM2 d2 g s s sg13_lv_nmos w=1u l={lfixed*} ng=1
XM3 d2 g s s sg13_lv_nmos w=1u l={max(lfixed, 1u)} ng=1
XM4 d2 g s s sg13_lv_nmos w=1u l=4x ng=1
.ends sized_pair

* ---------------------------------------------------------------------------
* ib_rail.sp   Always-on gates and switched rail of the sequencer
* ---------------------------------------------------------------------------
* Every device here is thick-oxide sg13_hv, which draws no gate current and
* leaks about 0.01 nA per um at ff_85, against 2 to 13 nA for sg13_lv.
* In sleep the rail vsw sits at vss and every input of the sequencer is
* low, so nothing drives an unpowered gate.

.subckt ib_rail dvdd vss wake rst_n clk vsw seq_clk seq_rst_n seq_fc seq_ready
+               pd fc ready

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* pd = NAND(wake, rst_n). 3 um devices drive the pd line, about 0.2 pF
* with the header's gate, within a few nanoseconds at ss_m20.
XPDPW  pd     wake   dvdd  dvdd  sg13_hv_pmos w=3u l=0.45u ng=1
XPDPR  pd     rst_n  dvdd  dvdd  sg13_hv_pmos w=3u l=0.45u ng=1
XPDNW  pd     wake   pdn   vss   sg13_hv_nmos w=3u l=0.45u ng=1
XPDNR  pdn    rst_n  vss   vss   sg13_hv_nmos w=3u l=0.45u ng=1

* pdb enables the sequencer's clock; minimum widths
XPBP   pdb    pd     dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XPBN   pdb    pd     vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Switched rail
* ---------------------------------------------------------------------------
* Header: 20 um brings the 3 pF rail to 90 % in about 40 ns at ss_m20 from
* saturation, and leaks 0.4 nA at ff_85.
XRH    vsw    pd     dvdd  dvdd  sg13_hv_pmos w=20u l=0.45u ng=1
* Pull-down: the rail sits at vss in sleep instead of floating. 1 um takes
* the 3 pF below the detector's trip within about 60 ns at ss_m20, so that
* after the shortest sleep the sequencer waits for a fresh ramp; a 0.3 by
* 1 um device left the rail at 0.8 V after 250 ns.
XRL    vsw    pd     vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1
* Decoupling, 3 pF: a clock edge of the sequencer took 13 % of the rail
* from 2 pF at ff_85 in the rail bench, whose 10 fF on every node makes
* each edge's charge pessimistic
XRC    vsw    vss    cap_cmim w=44.7u l=44.7u

* ---------------------------------------------------------------------------
* Rail valid
* ---------------------------------------------------------------------------
* A thick-oxide inverter cannot trip much above half the rail, so the
* detector is a delay as well. The 0.3 by 10 um pull-down discharges okb
* slowly, and run rises some tens of nanoseconds after the rail has passed
* the trip level, by when it stands near dvdd.
XOKP   okb    vsw    dvdd  dvdd  sg13_hv_pmos w=20u l=0.45u ng=1
XOKN   okb    vsw    vss   vss   sg13_hv_nmos w=0.3u l=10u ng=1

* run = NOR(pd, okb); it falls within a gate delay of pd
XRUP1  runp   pd     dvdd  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XRUP2  seq_rst_n okb runp  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XRUNP  seq_rst_n pd  vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
XRUNO  seq_rst_n okb vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Sequencer clock
* ---------------------------------------------------------------------------
* seq_clk = AND(clk, pdb, readyn). The clock runs from pd's fall, while
* run still holds the sequencer in reset, so run reaches the kit's clock
* gate as an asynchronous enable and the first gated edge is never a runt.
* It stops once ready is high, so that the gate and the sequencer's clock
* input do not toggle on dvdd while the outputs are in use. clk's NMOS sits
* at the top of the stack, so a clock running through sleep moves only the
* node below it. 1.5 um for the three NMOS in series, so that the NAND
* falls about as fast as it rises.
XCKPC  clkn   clk    dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XCKPE  clkn   pdb    dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XCKPR  clkn   readyn dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XCKNC  clkn   clk    ckn   vss   sg13_hv_nmos w=1.5u l=0.45u ng=1
XCKNE  ckn    pdb    ckm   vss   sg13_hv_nmos w=1.5u l=0.45u ng=1
XCKNR  ckm    readyn vss   vss   sg13_hv_nmos w=1.5u l=0.45u ng=1
* drives the kit clock gate's input, a few fF
XCKIP  seq_clk clkn  dvdd  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XCKIN  seq_clk clkn  vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Output clamps
* ---------------------------------------------------------------------------
* fc = AND(seq_fc, run) and ready = AND(seq_ready, run): low whenever run
* is, whatever a collapsing rail leaves on the sequencer's outputs. run's
* NMOS sits at the bottom, so a mid-level input draws nothing in sleep.
* 1 um NANDs, since each drives one inverter.
XFCPS  fcn    seq_fc dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XFCPR  fcn    seq_rst_n dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1
XFCNS  fcn    seq_fc fcm   vss   sg13_hv_nmos w=1u l=0.45u ng=1
XFCNR  fcm    seq_rst_n vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
* drives ib_start's fc gates, about 30 fF
XFCIP  fc     fcn    dvdd  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XFCIN  fc     fcn    vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1

XRDPS  readyn seq_ready dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1
XRDPR  readyn seq_rst_n dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1
XRDNS  readyn seq_ready rdm vss  sg13_hv_nmos w=1u l=0.45u ng=1
XRDNR  rdm    seq_rst_n vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
* drives the ready pin
XRDIP  ready  readyn dvdd  dvdd  sg13_hv_pmos w=4u l=0.45u ng=1
XRDIN  ready  readyn vss   vss   sg13_hv_nmos w=2u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWPD   pd     vss   cparasitic c=10f
XWRN   seq_rst_n vss cparasitic c=5f
XWOK   okb    vss   cparasitic c=3f

.ends ib_rail

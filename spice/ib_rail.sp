* ---------------------------------------------------------------------------
* ib_rail.sp   Always-on gates and switched rail of the sequencer
* ---------------------------------------------------------------------------
* Every device here but the timer detector's PMOS, which is off in sleep,
* is thick-oxide sg13_hv, which draws no gate current and leaks about
* 0.01 nA per um at ff_85, against 2 to 13 nA for sg13_lv.
* In sleep the rail vsw sits at vss and every input of the sequencer is
* low, so nothing drives an unpowered gate.

.subckt ib_rail dvdd vss wake rst_n clk vsw seq_clk seq_rst_n seq_ready
+               pd fc ready

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* pd = NAND(wake, rst_n). 3 um devices drive the pd line, about 0.2 pF
* with ib_start's gates, within a few nanoseconds at ss_m20, and sink the
* timer's few uA.
XPDPW  pd     wake   dvdd  dvdd  sg13_hv_pmos w=3u l=0.45u ng=1
XPDPR  pd     rst_n  dvdd  dvdd  sg13_hv_pmos w=3u l=0.45u ng=1
XPDNW  pd     wake   pdn   vss   sg13_hv_nmos w=3u l=0.45u ng=1
XPDNR  pdn    rst_n  vss   vss   sg13_hv_nmos w=3u l=0.45u ng=1

* pdb enables the sequencer's clock, the timer and the latch; 2 um
* for the timer's precharge switch and four gates
XPBP   pdb    pd     dvdd  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XPBN   pdb    pd     vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Switched rail
* ---------------------------------------------------------------------------
* The rail is off in sleep and once ready is latched, since the
* sequencer has nothing left to do. railoff = NAND(pdb, readyn) drives
* the header's and the pull-down's gates, about 0.2 pF; 3 um devices.
XROP1  railoff pdb    dvdd  dvdd  sg13_hv_pmos w=3u l=0.45u ng=1
XROP2  railoff readyn dvdd  dvdd  sg13_hv_pmos w=3u l=0.45u ng=1
XRON1  railoff pdb    ron   vss   sg13_hv_nmos w=3u l=0.45u ng=1
XRON2  ron     readyn vss   vss   sg13_hv_nmos w=3u l=0.45u ng=1

* Header: 20 um brings the 3 pF rail to 90 % in about 40 ns at ss_m20 from
* saturation, and leaks 0.4 nA at ff_85.
XRH    vsw    railoff dvdd  dvdd  sg13_hv_pmos w=20u l=0.45u ng=1
* Pull-down: the rail sits at vss in sleep instead of floating. 1 um takes
* the 3 pF below the detector's trip within about 60 ns at ss_m20, so that
* after the shortest sleep the sequencer waits for a fresh ramp; a 0.3 by
* 1 um device left the rail at 0.8 V after 250 ns.
XRL    vsw    railoff vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1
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
* Fast-charge timer
* ---------------------------------------------------------------------------
* fc = NOR(pd, done) rises within a gate delay of pd's fall and ends when
* the timer node, precharged to dvdd in sleep, has discharged through
* rppd into pd to the detector's trip. rppd and cmim both sit at their
* wcs corner at the cold corners and at bcs at the hot ones, which spreads
* RC by 1.49 times, more than the 0.5 to 0.7 us window. The detector
* therefore trips in the hv NMOS's subthreshold region against a weak thin
* PMOS, where its trip falls by about 50 mV from -20 to 85 C and so offsets
* part of RC's spread at these corners.

* precharge in sleep; 2 um fills 1.86 pF well within the 250 ns sleep
XTP    timer  pdb    dvdd  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
* 600 um of rppd, 312 kohm at typical, a few uA into pd while it runs
XTR1   timer  tr1    vss   rppd w=0.5u l=300u b=0
XTR2   tr1    pd     vss   rppd w=0.5u l=300u b=0
* 1.86 pF, which with the detector's gate centres the end of fc in its
* window over the corners, with and without 10 fF on every node
XTC    timer  vss    cap_cmim w=35.2u l=35.2u

* Detector. pd holds its NMOS on through sleep, so it is thick, and the
* thin PMOS is off there. 40 by 0.45 um against 1.5 by 10 um puts the trip
* near 0.40 to 0.48 V over the corners. The ratio sets the trip and the
* widths set how fast done rises: with 0.15 and 4 um devices, 10 fF on
* done delayed the end of fc by a tenth of a microsecond at ss_m20.
XDP    done   timer  dvdd  dvdd  sg13_lv_pmos w=1.5u l=10u ng=1
XDN    done   timer  vss   vss   sg13_hv_nmos w=40u l=0.45u ng=1

* fc = NOR(pd, done); drives ib_start's fc gates, about 30 fF
XFCP1  fcp    pd     dvdd  dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XFCP2  fc     done   fcp   dvdd  sg13_hv_pmos w=2u l=0.45u ng=1
XFCN1  fc     pd     vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1
XFCN2  fc     done   vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Ready latch
* ---------------------------------------------------------------------------
* setn = NAND(seq_ready, run): the sequencer's ready counts only while it
* runs, whatever a collapsing rail leaves on its output. run's NMOS sits at
* the bottom, so a mid-level input draws nothing in sleep.
* 1 um NANDs, since each drives one or two gates.
XSTPS  setn   seq_ready dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1
XSTPR  setn   seq_rst_n dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1
XSTNS  setn   seq_ready stm vss  sg13_hv_nmos w=1u l=0.45u ng=1
XSTNR  stm    seq_rst_n vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1

* latched = NAND(setn, readyn) and readyn = NAND(pdb, latched). A set
* holds through the rail's fall, since run then holds setn high, and only
* pd clears it.
XLTPS  latched setn   dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XLTPR  latched readyn dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XLTNS  latched setn   ltm   vss   sg13_hv_nmos w=1u l=0.45u ng=1
XLTNR  ltm     readyn vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1

XRNPE  readyn pdb     dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XRNPL  readyn latched dvdd  dvdd  sg13_hv_pmos w=1u l=0.45u ng=1
XRNNE  readyn pdb     rnm   vss   sg13_hv_nmos w=1u l=0.45u ng=1
XRNNL  rnm    latched vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1

* drives the ready pin and the tail cut's inverter in ib_start
XRDIP  ready  readyn dvdd  dvdd  sg13_hv_pmos w=4u l=0.45u ng=1
XRDIN  ready  readyn vss   vss   sg13_hv_nmos w=2u l=0.45u ng=1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XWPD   pd     vss   cparasitic c=10f
XWRN   seq_rst_n vss cparasitic c=5f
XWOK   okb    vss   cparasitic c=3f
XWRO   railoff vss  cparasitic c=10f
XWTM   timer  vss   cparasitic c=5f
XWDN   done   vss   cparasitic c=5f

.ends ib_rail

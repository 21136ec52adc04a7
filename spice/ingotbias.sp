* ---------------------------------------------------------------------------
* ingotbias.sp   Top level of the 1 uA bias generator
* ---------------------------------------------------------------------------

.subckt ingotbias vdd vss pd fc isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3

* ---------------------------------------------------------------------------
* Core and loop
* ---------------------------------------------------------------------------
Xcore   vdd vss pg na nb ngate nc nz                   ib_core
Xota    vdd vss nb na pg nbias pdb                     ib_ota

* ---------------------------------------------------------------------------
* Start-up and power-down
* ---------------------------------------------------------------------------
Xstart  vdd vss pd fc pg na nb ngate ncas nbias psrc pcas nc nz pdb
+                                                      ib_start

* ---------------------------------------------------------------------------
* Mirror banks
* ---------------------------------------------------------------------------
* Each diode's feed joins its line: iref is ngate, isref is psrc, ipcas is
* pcas, incas is ncas and intail is nbias.
Xsink   vdd vss ngate psrc pcas ncas nbias ngate ncas nbias
+       isnk0 isnk1 isnk2 isnk3                        ib_sink
Xsource vdd vss psrc pcas psrc pcas
+       isrc0 isrc1 isrc2 isrc3                        ib_source

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------
* The drawn core and OTA bring their own wiring from extraction. These are
* the routes that join them to each other and to ib_start, about 50 um
* each at 0.1 to 0.2 fF/um, with nb taken high for the loop's margin.
XWPG    pg  vss  cparasitic c=10f
XWNA    na  vss  cparasitic c=5f
XWNB    nb  vss  cparasitic c=10f
XWNC    nc  vss  cparasitic c=5f
XWNZ    nz  vss  cparasitic c=5f

.ends ingotbias

* ---------------------------------------------------------------------------
* ingotbias.sp   Top level of the 1 uA bias generator
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Top level
* ---------------------------------------------------------------------------
* The OTA's output and pg are one net. ingotbias_open keeps them apart as
* ports, so that the loop bench can break the loop between them with every
* block and wire load in place.
.subckt ingotbias vdd vss pd fc ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3
Xopen   vdd vss pd fc ready pg pg isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3
+                                                      ingotbias_open
.ends ingotbias

.subckt ingotbias_open vdd vss pd fc ready ota pg isnk0 isnk1 isnk2 isnk3
+                      isrc0 isrc1 isrc2 isrc3

* ---------------------------------------------------------------------------
* Core and loop
* ---------------------------------------------------------------------------
Xcore   vdd vss pg na nb ngate nc nz                   ib_core
* The OTA's nbias port takes ntail, the filtered tail gate from ib_start.
* The drawn OTA is unchanged; its nbias pin now joins ib_start's ntail
* route in place of the nbias line, which keeps the sink's diode and the feeds.
Xota    vdd vss nb na ota ntail pdb                    ib_ota

* ---------------------------------------------------------------------------
* Start-up and power-down
* ---------------------------------------------------------------------------
Xstart  vdd vss pd fc pg na nb ngate ncas nbias psrc pcas nc nz pdb ready
+       ntail                                          ib_start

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
* the routes that join them to each other and to ib_start, 100 to 120 um
* each at the 0.14 to 0.24 fF/um of the drawn blocks' own wiring, with pg
* and nb taken at the top of that range for the loop's margin.
XWPG    pg  vss  cparasitic c=25f
XWNA    na  vss  cparasitic c=20f
XWNB    nb  vss  cparasitic c=25f
XWNC    nc  vss  cparasitic c=15f
XWNZ    nz  vss  cparasitic c=15f

.ends ingotbias_open

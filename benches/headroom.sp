ingotbias headroom
* ---------------------------------------------------------------------------
* headroom.sp   Vds minus Vdsat of every bank and bias device
* ---------------------------------------------------------------------------
* The operating point is the end of a settled transient: the circuit sits
* in power-down at the start, pd falls at 1 us, and the devices are read
* 15 us later. An operating point solved awake is bistable, and ngspice
* reached it only through its transient fallback.
*
* A stacked unit is judged by its upper device, which saturates first. The
* reference diodes are judged, because their drains set the lines that
* every unit copies. Five devices are printed only, not judged:
*   xsink.xmnb     OTA tail bias diode
*   xsink.xmnc     ncas bias diode
*   xsource.xmpu   pcas bias diode
*   xsource.xmpc   pcas bias cascode, whose drain is the diode line pcas
*   xsource.xmrc   source reference cascode, whose drain is the line psrc
* Near threshold the model's Vdsat of a diode can exceed its own Vgs, so a
* diode's margin says nothing of its function. The two cascodes' drains
* sit one Vsg below vdd, so they cannot hold 50 mV while the units below
* the output cascodes hold theirs at ff_85.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

Vpdin  pds   0     pwl(0 {dvdd} 1u {dvdd} 1.002u 0)
Rpdin  pds   pdr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

* 1 Tohm from every node to ground gives the nodes between stacked off
* switches a DC path at the power-down operating point.
.options rshunt=1e12

.control
set num_threads=1
save i(vs0) v(xdut.xopen.xota.tail) v(xdut.xopen.xota.ts)
tran 10n 16u 0 20n
* device quantities below are those of the last time point
let i_low = -i(vs0)[length(i(vs0))-1]
if i_low lt 0.525e-6 or i_low gt 1.9e-6
  echo "headroom: output not in band, $&i_low A"
  quit 1
end

* ---------------------------------------------------------------------------
* Judged devices
* ---------------------------------------------------------------------------
let output_margin = 1e6
* Figure names carry no dot, which signoff's figure names do not allow,
* so each block has its own list.
set judged_sink   = ( xmc0 xmc1 xmc2 xmc3 xmo0a xmo1a xmo2a xmo3a xmra xmcs xmsa xmpa )
set judged_source = ( xmc0 xmc1 xmc2 xmc3 xmo0 xmo1 xmo2 xmo3 xmr )
set judged_start  = ( xbnc xbnt xbnh )

foreach device $judged_sink
  let margin = 1e3*(abs(@n.xdut.xopen.xsink.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xopen.xsink.{$device}.nsg13_lv_nmos[vdss]))
  echo "headroom_xsink_$device = $&margin"
  if margin lt output_margin
    let output_margin = margin
  end
end
foreach device $judged_source
  let margin = 1e3*(abs(@n.xdut.xopen.xsource.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xopen.xsource.{$device}.nsg13_lv_pmos[vdss]))
  echo "headroom_xsource_$device = $&margin"
  if margin lt output_margin
    let output_margin = margin
  end
end
foreach device $judged_start
  let margin = 1e3*(abs(@n.xdut.xopen.xstart.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xopen.xstart.{$device}.nsg13_lv_pmos[vdss]))
  echo "headroom_xstart_$device = $&margin"
  if margin lt output_margin
    let output_margin = margin
  end
end

* ---------------------------------------------------------------------------
* OTA tail
* ---------------------------------------------------------------------------
* Extraction renumbers the devices of the drawn blocks, so the tail is
* judged from its nodes. Each tail unit copies the sink's bias diode XMNB
* at the same size, Vgs and current, so that diode's Vdsat stands in.
let last = length(i(vs0)) - 1
let tail_vds = v(xdut.xopen.xota.tail)[last] - v(xdut.xopen.xota.ts)[last]
let margin = 1e3*(tail_vds - abs(@n.xdut.xopen.xsink.xmnb.nsg13_lv_nmos[vdss]))
echo "headroom_ota_tail = $&margin"
if margin lt output_margin
  let output_margin = margin
end

* ---------------------------------------------------------------------------
* Printed only
* ---------------------------------------------------------------------------
set printed_sink   = ( xmnc xmnb )
set printed_source = ( xmrc xmpu xmpc )
foreach device $printed_sink
  let margin = 1e3*(abs(@n.xdut.xopen.xsink.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xopen.xsink.{$device}.nsg13_lv_nmos[vdss]))
  echo "headroom_xsink_$device = $&margin"
end
foreach device $printed_source
  let margin = 1e3*(abs(@n.xdut.xopen.xsource.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xopen.xsource.{$device}.nsg13_lv_pmos[vdss]))
  echo "headroom_xsource_$device = $&margin"
end
echo "output_margin_mv = $&output_margin"
.endc
.end

ingotbias headroom
* ---------------------------------------------------------------------------
* headroom.sp   Vds minus Vdsat of every bank and bias device
* ---------------------------------------------------------------------------
* A stacked unit is judged by its upper device, which saturates first. The
* bias diodes are printed only, since near threshold the model's Vdsat of a
* diode can exceed its own Vgs. The reference diodes are judged, because
* their drains set the lines that every unit copies. The source reference's
* cascode is printed only: its drain is the diode line psrc, one Vsg below
* vdd, so it cannot hold 50 mV while the units below the output cascodes
* hold theirs at ff_85.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

Vpdin  pdr   0     0
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.control
set num_threads=1
op
let i_low = -i(vs0)
if i_low lt 0.525e-6 or i_low gt 1.9e-6
  echo "headroom: output not in band, $&i_low A"
  quit 1
end

* ---------------------------------------------------------------------------
* Judged devices
* ---------------------------------------------------------------------------
let output_margin = 1e6
set judged_nmos = ( xsink.xmc0 xsink.xmc1 xsink.xmc2 xsink.xmc3 xsink.xmo0a xsink.xmo1a xsink.xmo2a xsink.xmo3a xsink.xmra xsink.xmcs xsink.xmsa xsink.xmpa )
set judged_pmos = ( xsource.xmc0 xsource.xmc1 xsource.xmc2 xsource.xmc3 xsource.xmo0 xsource.xmo1 xsource.xmo2 xsource.xmo3 xsource.xmr xstart.xbnc xstart.xbnt xstart.xbnh )

foreach device $judged_nmos
  let margin = 1e3*(abs(@n.xdut.xopen.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xopen.{$device}.nsg13_lv_nmos[vdss]))
  echo "headroom_$device = $&margin"
  if margin lt output_margin
    let output_margin = margin
  end
end
foreach device $judged_pmos
  let margin = 1e3*(abs(@n.xdut.xopen.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xopen.{$device}.nsg13_lv_pmos[vdss]))
  echo "headroom_$device = $&margin"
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
let margin = 1e3*(v(xdut.xopen.xota.tail) - v(xdut.xopen.xota.ts) - abs(@n.xdut.xopen.xsink.xmnb.nsg13_lv_nmos[vdss]))
echo "headroom_ota_tail = $&margin"
if margin lt output_margin
  let output_margin = margin
end

* ---------------------------------------------------------------------------
* Printed only
* ---------------------------------------------------------------------------
set printed_nmos = ( xsink.xmnc xsink.xmnb )
set printed_pmos = ( xsource.xmrc xsource.xmpu xsource.xmpc )
foreach device $printed_nmos
  let margin = 1e3*(abs(@n.xdut.xopen.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xopen.{$device}.nsg13_lv_nmos[vdss]))
  echo "headroom_$device = $&margin"
end
foreach device $printed_pmos
  let margin = 1e3*(abs(@n.xdut.xopen.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xopen.{$device}.nsg13_lv_pmos[vdss]))
  echo "headroom_$device = $&margin"
end
echo "output_margin_mv = $&output_margin"
.endc
.end

ingotbias headroom
* ---------------------------------------------------------------------------
* headroom.sp   Vds minus Vdsat of every output and bias device
* ---------------------------------------------------------------------------
* Only the smallest margin of the outputs and the OTA tail has a row. The
* slow corners at 1.08 V are the ones that matter. A stacked unit is judged
* by its upper device, which saturates. The references' cascodes sit in
* triode by design, since their drains are the diode lines.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

Vpdin  pdr   0     0
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.control
set num_threads=1
op
let i_low = -i(vs0)
if i_low lt 0.525e-6 or i_low gt 1.9e-6
  echo "headroom: output not in band, $&i_low A"
  quit 1
end
let output_margin = 1e6
let margin = 1e3*(abs(@n.xdut.xsink.xmc0.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmc0.nsg13_lv_nmos[vdss]))
echo "headroom_sink_cascode0_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmo0a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmo0a.nsg13_lv_nmos[vdss]))
echo "headroom_sink_unit0_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmc1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmc1.nsg13_lv_nmos[vdss]))
echo "headroom_sink_cascode1_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmo1a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmo1a.nsg13_lv_nmos[vdss]))
echo "headroom_sink_unit1_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmc2.nsg13_lv_nmos[vdss]))
echo "headroom_sink_cascode2_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmo2a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmo2a.nsg13_lv_nmos[vdss]))
echo "headroom_sink_unit2_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmc3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmc3.nsg13_lv_nmos[vdss]))
echo "headroom_sink_cascode3_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmo3a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmo3a.nsg13_lv_nmos[vdss]))
echo "headroom_sink_unit3_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmc0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmc0.nsg13_lv_pmos[vdss]))
echo "headroom_source_cascode0_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmo0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmo0.nsg13_lv_pmos[vdss]))
echo "headroom_source_unit0_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmc1.nsg13_lv_pmos[vdss]))
echo "headroom_source_cascode1_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmo1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmo1.nsg13_lv_pmos[vdss]))
echo "headroom_source_unit1_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmc2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmc2.nsg13_lv_pmos[vdss]))
echo "headroom_source_cascode2_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmo2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmo2.nsg13_lv_pmos[vdss]))
echo "headroom_source_unit2_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmc3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmc3.nsg13_lv_pmos[vdss]))
echo "headroom_source_cascode3_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsource.xmo3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmo3.nsg13_lv_pmos[vdss]))
echo "headroom_source_unit3_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xsink.xmrc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmrc.nsg13_lv_nmos[vdss]))
echo "headroom_sink_reference_cascode_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xsink.xmra.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmra.nsg13_lv_nmos[vdss]))
echo "headroom_sink_reference_unit_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xsink.xmsc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmsc.nsg13_lv_nmos[vdss]))
echo "headroom_isref_cascode_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xsink.xmsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmsa.nsg13_lv_nmos[vdss]))
echo "headroom_isref_unit_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xsink.xmpa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink.xmpa.nsg13_lv_nmos[vdss]))
echo "headroom_ipcas_unit_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xsource.xmrc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmrc.nsg13_lv_pmos[vdss]))
echo "headroom_source_reference_cascode_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xsource.xmr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmr.nsg13_lv_pmos[vdss]))
echo "headroom_source_reference_unit_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xstart.xbnc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xstart.xbnc.nsg13_lv_pmos[vdss]))
echo "headroom_ncas_feed_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xstart.xbnt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xstart.xbnt.nsg13_lv_pmos[vdss]))
echo "headroom_nbias_feed_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xota.xmt1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xmt1.nsg13_lv_nmos[vdss]))
echo "headroom_ota_tail_mv = $&margin"
if margin lt output_margin
  let output_margin = margin
end
let margin = 1e3*(abs(@n.xdut.xota.xma.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xma.nsg13_lv_nmos[vdss]))
echo "headroom_ota_input_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss]))
echo "headroom_core_mp1_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss]))
echo "headroom_core_mp2_mv = $&margin"
let margin = 1e3*(abs(@n.xdut.xcore.xmp3a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp3a.nsg13_lv_pmos[vdss]))
echo "headroom_core_mp3_mv = $&margin"
echo "output_margin_mv = $&output_margin"
.endc
.end

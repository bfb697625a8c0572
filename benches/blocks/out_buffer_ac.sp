out_buffer AC gain, output level and sink headroom, driven by the macro's own VGA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/balun.spice
.include cells/qaf.spice
.include cells/gilbert_core.spice
.include cells/bias_dac.spice
.include cells/out_buffer.spice
.include cells/vga.spice
.include benches/common/fixture.spice

.param vdd=1.8

* Supplies and reference
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
XMIRROR iref vdd vddref iref_mirror

* 50 ohm source
VRF src 0 dc 0 ac 1
RSRC src rf_in 50

* Signal path, the sense sources measure the buffer's input current
XBALUN rf_in balp baln ibal ena enb vdd 0 balun
XQAF balp baln ip in qp qn qt0 qt1 qt2 qt3 vdd 0 qaf
XVGA ip in qp qn vgap vgan idac_i idac_q si sib sq sqb vcm ena enb vdd 0 vga
VSENSEP vgap inp 0
VSENSEN vgan inn 0
XDUT inp inn outp outn ibuf ena enb vdd 0 out_buffer
XLOAD outp outn macro_load
XBIAS iref idac_i idac_q ibal ibuf vcm st0 st1 st2 st3 st4 tm0 tm1 tm2 tm3 tdir ena enb vdd 0 bias_dac

* Decoder outputs in state 2, where the load carries the most current
VST0 st0 0 0
VST1 st1 0 0
VST2 st2 0 0
VST3 st3 0 0
VST4 st4 0 {vdd}
VTM0 tm0 0 0
VTM1 tm1 0 0
VTM2 tm2 0 0
VTM3 tm3 0 0
VTDIR tdir 0 0
VSI si 0 {vdd}
VSIB sib 0 0
VSQ sq 0 {vdd}
VSQB sqb 0 0
VQT0 qt0 0 0
VQT1 qt1 0 0
VQT2 qt2 0 0
VQT3 qt3 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0

.control
set num_threads=1
save all
op
let in_dc = v(inp)
let out_dc = v(outp)
let buffer_ma = 1e3*(@m.xdut.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[id])
let sink_p = v(xdut.sp) - @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = v(xdut.sn) - @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let casc_p = v(outp) - v(xdut.sp) - @m.xdut.xmscp.msky130_fd_pr__nfet_01v8[vdsat]
let casc_n = v(outn) - v(xdut.sn) - @m.xdut.xmscn.msky130_fd_pr__nfet_01v8[vdsat]
let foll_p = v(xdut.drain) - v(outp) - @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let foll_n = v(xdut.drain) - v(outn) - @m.xdut.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let header_drop = v(vdd) - v(xdut.drain)
let ref_margin = v(xdut.rx) - @m.xdut.xmr.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin = min(vecmin(sink_p), vecmin(sink_n))
let cascode_margin = min(vecmin(casc_p), vecmin(casc_n))
let follower_margin = min(vecmin(foll_p), vecmin(foll_n))
let follower_gm_ms = 1e3*@m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "in_dc = $&in_dc"
echo "out_dc = $&out_dc"
echo "buffer_ma = $&buffer_ma"
echo "sink_margin = $&sink_margin"
echo "cascode_margin = $&cascode_margin"
echo "follower_margin = $&follower_margin"
echo "header_drop = $&header_drop"
echo "reference_margin = $&ref_margin"
echo "follower_gm_ms = $&follower_gm_ms"

ac lin 3 2.40G 2.50G
if length(frequency) ne 3
  echo "error = ac sweep failed"
  quit 1
end
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let g240 = gain_db[0]
let g245 = gain_db[1]
let g250 = gain_db[2]
let p240 = phase_deg[0]
let p245 = phase_deg[1]
let p250 = phase_deg[2]
let admittance = (i(vsensep)-i(vsensen))/(v(inp)-v(inn))/2
let cin_ff = 1e15*imag(admittance[1])/(2*pi*frequency[1])
echo "gain_db_2p40 = $&g240"
echo "gain_db_2p45 = $&g245"
echo "gain_db_2p50 = $&g250"
echo "phase_deg_2p40 = $&p240"
echo "phase_deg_2p45 = $&p245"
echo "phase_deg_2p50 = $&p250"
echo "cin_diff_ff = $&cin_ff"
.endc

.end

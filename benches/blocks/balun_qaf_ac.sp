balun and QAF, AC into the macro's own VGA, buffer and bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/balun.spice
.include cells/qaf.spice
.include cells/gilbert_core.spice
.include cells/bias_dac.spice
.include cells/out_buffer.spice
.include cells/vga.spice
.include benches/common/fixture.spice
.param vdd=1.8

* supplies and reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xmirror iref vdd vddref iref_mirror

* 50 ohm source
vrf src 0 dc 0 ac 1
rsrc src rf_in 50

* signal path
* The sense sources measure the current into the QAF. The wire loads of frovec_core
* (15 to 20 fF a net) are left out, which is below 0.1 dB at these impedances.
xbalun rf_in outp outn ibal ena enb vdd 0 balun
vsensep outp inp 0
vsensen outn inn 0
xqaf inp inn ip in qp qn qt0 qt1 qt2 qt3 vdd 0 qaf
xvga ip in qp qn vgap vgan idac_i idac_q si sib sq sqb vcm ena enb vdd 0 vga
xbuffer vgap vgan bufp bufn ibuf ena enb vdd 0 out_buffer
xload bufp bufn macro_load
xbias iref idac_i idac_q ibal ibuf vcm st0 st1 st2 st3 st4 tm0 tm1 tm2 tm3 tdir ena enb vdd 0 bias_dac

* decoder outputs in state 2
* Eight units on each tail, so both pairs conduct and load the QAF alike. TRIM 0, QTRIM 8.
vst0 st0 0 0
vst1 st1 0 0
vst2 st2 0 0
vst3 st3 0 0
vst4 st4 0 {vdd}
vtm0 tm0 0 0
vtm1 tm1 0 0
vtm2 tm2 0 0
vtm3 tm3 0 0
vtdir tdir 0 0
vsi si 0 {vdd}
vsib sib 0 0
vsq sq 0 {vdd}
vsqb sqb 0 0
vqt0 qt0 0 0
vqt1 qt1 0 0
vqt2 qt2 0 0
vqt3 qt3 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0

.control
set num_threads=1
save all
op
let balun_supply_ma = -i(vdd)*1000
let qaf_dc_level = v(ip)
let balun_tail_margin = @m.xbalun.xmtaila.msky130_fd_pr__pfet_01v8[vds] - @m.xbalun.xmtaila.msky130_fd_pr__pfet_01v8[vdsat]
let balun_pair_margin = @m.xbalun.xm1.msky130_fd_pr__pfet_01v8[vds] - @m.xbalun.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let balun_current_ma = 2000*abs(@m.xbalun.xm1.msky130_fd_pr__pfet_01v8[id])
let balun_gate_bias = v(xbalun.vb)
echo "macro_supply_ma = $&balun_supply_ma"
echo "balun_current_ma = $&balun_current_ma"
echo "qaf_dc_level = $&qaf_dc_level"
echo "balun_gate_bias = $&balun_gate_bias"
echo "balun_tail_margin = $&balun_tail_margin"
echo "balun_pair_margin = $&balun_pair_margin"

ac lin 3 2.4e9 2.5e9
if length(frequency) ne 3
  echo "error = ac sweep failed"
  quit 1
end
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
let gain_i = db(vi/v(rf_in))
let gain_q = db(vq/v(rf_in))
let phase_q_minus_i = 180/pi*ph(vq/vi)
let zin_p = mag(v(inp)/i(vsensep))
let zin_n = mag(v(inn)/i(vsensen))
let zin_half_diff = mag((v(inp)-v(inn))/(i(vsensep)-i(vsensen)))

let k = 0
foreach f 2g40 2g45 2g50
  let value = zin_p[k]
  echo "zin_p_$f = $&value"
  let value = zin_n[k]
  echo "zin_n_$f = $&value"
  let value = zin_half_diff[k]
  echo "zin_half_diff_$f = $&value"
  let value = gain_i[k]
  echo "gain_i_db_$f = $&value"
  let value = gain_q[k]
  echo "gain_q_db_$f = $&value"
  let value = phase_q_minus_i[k]
  echo "phase_q_minus_i_$f = $&value"
  let k = k + 1
end
.endc
.end

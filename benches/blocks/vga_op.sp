vga and bias_dac operating point in the axis, 22.5-deg and diagonal states

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/gilbert_core.spice
.include cells/vga.spice
.include cells/bias_dac.spice
.include cells/out_buffer.spice
.include benches/common/fixture.spice

.param vdd=1.8

vdd vdd 0 {vdd}

* reference through the bench fixture's PMOS mirror
vddref vddref 0 {vdd}
xmirror iref vdd vddref iref_mirror

* QAF outputs, 20 ohm at 0.4 V
vqaf qaf 0 0.4
rip qaf ip 20
rin qaf in 20
rqp qaf qp 20
rqn qaf qn 20

* balun reference diode
vibal ibal 0 {vdd-0.7}

* control pins, polarity positive, trim off
vst0 st0 0 0
vst1 st1 0 0
vst2 st2 0 0
vst3 st3 0 0
vst4 st4 0 0
vtm0 tm0 0 0
vtm1 tm1 0 0
vtm2 tm2 0 0
vtm3 tm3 0 0
vtdir tdir 0 0
vsi si 0 {vdd}
vsib sib 0 0
vsq sq 0 {vdd}
vsqb sqb 0 0
vena ena 0 {vdd}
venb enb 0 0

xdac iref idac_i idac_q ibal ibuf vcm st0 st1 st2 st3 st4 tm0 tm1 tm2 tm3 tdir ena enb vdd 0 bias_dac
xvga ip in qp qn outp outn idac_i idac_q si sib sq sqb vcm ena enb vdd 0 vga

* the macro's buffer and load
xbuffer outp outn bufp bufn ibuf ena enb vdd 0 out_buffer
xload bufp bufn macro_load

.control
set num_threads=1
foreach code 0 4 8 16
  let n = $code
  let b0 = floor(n/16)
  let m = n - b0
  let s4 = floor(m/8)*1.8
  let s3 = (floor(m/4) - 2*floor(m/8))*1.8
  let s2 = (floor(m/2) - 2*floor(m/4))*1.8
  let s1 = (m - 2*floor(m/2))*1.8
  let s0 = b0*1.8
  alter vst4 dc=$&s4
  alter vst3 dc=$&s3
  alter vst2 dc=$&s2
  alter vst1 dc=$&s1
  alter vst0 dc=$&s0
  op

  * headroom of each device group, paths with current only
  let big = 9
  let quad_i = min(@m.xvga.xcore.xquad_i1.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xquad_i1.msky130_fd_pr__nfet_01v8[vdsat], @m.xvga.xcore.xquad_i3.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xquad_i3.msky130_fd_pr__nfet_01v8[vdsat])
  let quad_q = min(@m.xvga.xcore.xquad_q1.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xquad_q1.msky130_fd_pr__nfet_01v8[vdsat], @m.xvga.xcore.xquad_q3.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xquad_q3.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_i = min(@m.xvga.xcore.xpair_ip.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xpair_ip.msky130_fd_pr__nfet_01v8[vdsat], @m.xvga.xcore.xpair_in.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xpair_in.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_q = min(@m.xvga.xcore.xpair_qp.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xpair_qp.msky130_fd_pr__nfet_01v8[vdsat], @m.xvga.xcore.xpair_qn.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xpair_qn.msky130_fd_pr__nfet_01v8[vdsat])
  let bot_i = @m.xvga.xcore.xtail_i0.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xtail_i0.msky130_fd_pr__nfet_01v8[vdsat]
  let bot_q = @m.xvga.xcore.xtail_q0.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xtail_q0.msky130_fd_pr__nfet_01v8[vdsat]
  let cas_i = @m.xvga.xcore.xtailc_i0.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xtailc_i0.msky130_fd_pr__nfet_01v8[vdsat]
  let cas_q = @m.xvga.xcore.xtailc_q0.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xcore.xtailc_q0.msky130_fd_pr__nfet_01v8[vdsat]
  if $code = 0
    let quad_q = big
    let pair_q = big
    let bot_q = big
    let cas_q = big
  end
  if $code = 16
    let quad_i = big
    let pair_i = big
    let bot_i = big
    let cas_i = big
  end
  let quad_min = min(quad_i, quad_q)
  let pair_min = min(pair_i, pair_q)
  let tail_bottom_min = min(bot_i, bot_q)
  let tail_cascode_min = min(cas_i, cas_q)
  let load_drop = max(v(vdd) - v(outp), v(vdd) - v(outn))
  let vcm_level = v(vcm)
  let tail_node = min(v(xvga.xcore.tail_i), v(xvga.xcore.tail_q))
  echo "quad_margin_nq$code = $&quad_min"
  echo "pair_margin_nq$code = $&pair_min"
  echo "tail_bottom_margin_nq$code = $&tail_bottom_min"
  echo "tail_cascode_margin_nq$code = $&tail_cascode_min"
  echo "load_drop_nq$code = $&load_drop"
  echo "vcm_nq$code = $&vcm_level"
  destroy all
end
.endc

.end

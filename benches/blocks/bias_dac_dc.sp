bias_dac steering, trim and power-down currents

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias_dac.spice

.param vdd=1.8

vdd vdd 0 {vdd}

* reference through a PMOS mirror from VDD
* The mirror has its own supply, so the VDD current is the block's alone.
vdd_ref vdd_ref 0 {vdd}
iref_src ref_diode 0 50u
xref_diode ref_diode ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_out iref_out ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
viref iref_out iref 0

* loads at the mirror inputs and the bias pins
vidac_i idac_i 0 0.7
vidac_q idac_q 0 0.7
vibal ibal 0 {vdd-0.7}
vibuf ibuf 0 1.2 $ the buffer's reference holds IBUF near 1.2 V

* control pins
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
vena ena 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
venb enb 0 dc 0 pulse(0 0 0 1n 1n 1 2)

xdac iref idac_i idac_q ibal ibuf vcm st0 st1 st2 st3 st4 tm0 tm1 tm2 tm3 tdir ena enb vdd 0 bias_dac

.control
set num_threads=1
set vh = 1.8

* steering codes, n_Q units to Q
foreach code 0 3 4 8 12 16
  let n = $code
  let b0 = floor(n/16)
  let m = n - b0
  let b4 = floor(m/8)
  let b3 = floor(m/4) - 2*floor(m/8)
  let b2 = floor(m/2) - 2*floor(m/4)
  let b1 = m - 2*floor(m/2)
  let v4 = b4*$vh
  let v3 = b3*$vh
  let v2 = b2*$vh
  let v1 = b1*$vh
  let v0 = b0*$vh
  alter vst4 dc=$&v4
  alter vst3 dc=$&v3
  alter vst2 dc=$&v2
  alter vst1 dc=$&v1
  alter vst0 dc=$&v0
  op
  let ii = i(vidac_i)*1e6
  let iq = i(vidac_q)*1e6
  let isum = ii + iq
  echo "idac_i_nq$code = $&ii"
  echo "idac_q_nq$code = $&iq"
  echo "idac_sum_nq$code = $&isum"
  destroy all
end

* trim codes at n_Q = 8, t = -8, -1, +1 and +7
alter vst4 dc=1.8
alter vst3 dc=0
alter vst2 dc=0
alter vst1 dc=0
alter vst0 dc=0
let trim_code = vector(4)
let trim_code[0] = -8
let trim_code[1] = -1
let trim_code[2] = 1
let trim_code[3] = 7
foreach k 0 1 2 3
  let t = abs(trim_code[$k])
  let t3 = floor(t/8)*1.8
  let t2 = (floor(t/4) - 2*floor(t/8))*1.8
  let t1 = (floor(t/2) - 2*floor(t/4))*1.8
  let t0 = (t - 2*floor(t/2))*1.8
  let td = 1.8*(trim_code[$k] gt 0)
  alter vtm3 dc=$&t3
  alter vtm2 dc=$&t2
  alter vtm1 dc=$&t1
  alter vtm0 dc=$&t0
  alter vtdir dc=$&td
  op
  let ii = i(vidac_i)*1e6
  let iq = i(vidac_q)*1e6
  let isum = ii + iq
  echo "idac_i_trim$k = $&ii"
  echo "idac_q_trim$k = $&iq"
  echo "idac_sum_trim$k = $&isum"
  destroy all
end
alter vtm3 dc=0
alter vtm2 dc=0
alter vtm1 dc=0
alter vtm0 dc=0

* fixed legs and VCM
op
let ibal_ua = -i(vibal)*1e6
let ibuf_ua = i(vibuf)*1e6
let vcm_v = v(vcm)
echo "ibal_ua = $&ibal_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "vcm = $&vcm_v"
destroy all

* power-down current from a transient, ENA falls at 100 ns
alter @vena[pulse] = [ 1.8 0 100n 1n 1n 1 2 ]
alter @venb[pulse] = [ 0 1.8 100n 1n 1n 1 2 ]
tran 1n 600n
let idd_total = i(viref) - i(vdd)
meas tran idd_active avg idd_total from=50n to=95n
meas tran idd_pd avg idd_total from=500n to=600n
let idd_active_ua = idd_active*1e6
let idd_pd_ua = idd_pd*1e6
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end

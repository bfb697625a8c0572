gilbert_core path gain and phase against I tail current, behind the balun and QAF at 2.45 GHz

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/balun.spice
.include ../../cells/qaf.spice
.include ../../cells/gilbert_core.spice
.include ../../cells/bias_dac.spice
.include ../../cells/out_buffer.spice
.include ../../cells/vga.spice
.include ../common/fixture.spice

.param vdd=1.8

* supplies and reference
vvdd vdd 0 {vdd}
vvddref vddref 0 {vdd}
xmirror iref vdd vddref iref_mirror

* 50 ohm source
vrf src 0 dc 0 ac 1
rsource src rf_in 50

* control pins
* nq units on the Q tail (0 to 14) through the DAC groups 8, 4, 2, 1, and Q quad polarity qpol
.param nq=0 qpol=1
vst0 st0 0 0
vst1 st1 0 {vdd*(nq - 2*floor(nq/2))}
vst2 st2 0 {vdd*(floor(nq/2) - 2*floor(nq/4))}
vst3 st3 0 {vdd*(floor(nq/4) - 2*floor(nq/8))}
vst4 st4 0 {vdd*floor(nq/8)}
vtm0 tm0 0 0
vtm1 tm1 0 0
vtm2 tm2 0 0
vtm3 tm3 0 0
vtdir tdir 0 0
vsi si 0 {vdd}
vsib sib 0 0
vsq sq 0 {vdd*qpol}
vsqb sqb 0 {vdd*(1 - qpol)}
vena ena 0 {vdd}
venb enb 0 0

* QTRIM mid-scale
vqt0 qt0 0 0
vqt1 qt1 0 0
vqt2 qt2 0 0
vqt3 qt3 0 {vdd}

* signal path as in frovec_core
xbias iref idac_i idac_q ibal ibuf vcm st0 st1 st2 st3 st4 tm0 tm1 tm2 tm3 tdir ena enb vdd 0 bias_dac
xbalun rf_in balp baln ibal ena enb vdd 0 balun
xqaf balp baln ip in qp qn qt0 qt1 qt2 qt3 vdd 0 qaf
xvga ip in qp qn vgap vgan idac_i idac_q si sib sq sqb vcm ena enb vdd 0 vga
xbuffer vgap vgan outp outn ibuf ena enb vdd 0 out_buffer
xload outp outn macro_load

.control
set num_threads=1
save v(outp) v(outn) v(vgap) v(vgan) v(ip) v(in) v(rf_in)
let units = vector(15) + 2
let out_re = 0*vector(15)
let out_im = 0*vector(15)
let vga_re = 0*vector(15)
let vga_im = 0*vector(15)

* The Q quad runs in both polarities and the two responses are averaged, so only
* the I path is left while the QAF still sees both VGA inputs as in the macro.
let k = 0
while k < 15
  let q = 16 - units[k]
  alterparam nq = $&q
  foreach polarity 1 0
    alterparam qpol = $polarity
    reset
    ac lin 1 2.45e9 2.45e9
    if length(frequency) ne 1
      echo "error = ac failed at $&q units on Q"
      quit 1
    end
    let h = (v(outp) - v(outn))/v(rf_in)
    let hv = (v(vgap) - v(vgan))/(v(ip) - v(in))
    let out_re[k] = out_re[k] + real(h)/2
    let out_im[k] = out_im[k] + imag(h)/2
    let vga_re[k] = vga_re[k] + real(hv)/2
    let vga_im[k] = vga_im[k] + imag(hv)/2
    destroy all
  end
  let k = k + 1
end
let response = out_re + j(out_im)
let gain = db(response)
let phase = 180/pi*cph(response)
let vga_gain = db(vga_re + j(vga_im))

* figures against the 16-unit case
let k = 0
while k < 15
  let n = units[k]
  let g = gain[k]
  let dp = phase[k] - phase[14]
  echo "gain_db_n$&n = $&g"
  echo "phase_deg_n$&n = $&dp"
  let k = k + 1
end
let spread = maximum(phase) - minimum(phase)
echo "phase_spread_deg = $&spread"
let axis_gain_db = vga_gain[14]
echo "axis_gain_db = $&axis_gain_db"
let chain_gain_db = gain[14]
echo "chain_gain_db = $&chain_gain_db"

* weak to strong gain ratio for the split a
foreach a 3 4 5
  let ratio = 10^((gain[$a - 2] - gain[14 - $a])/20)
  echo "gain_ratio_a$a = $&ratio"
end
.endc

.end

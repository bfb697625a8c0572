balun power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include cells/balun.spice
.include cells/qaf.spice
.param vdd=1.89

* The reference sink is off in power-down, as bias_dac turns it off with ENA.
vdd vdd 0 {vdd}
vena ena 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
venb enb 0 pwl(0 0 10n 0 10.1n {vdd})
ibal ibal 0 pwl(0 200u 10n 200u 10.1n 0)

vrf src 0 0
rsrc src rf_in 50
xbalun rf_in outp outn ibal ena enb vdd 0 balun
vqt0 qt0 0 0
vqt1 qt1 0 0
vqt2 qt2 0 0
vqt3 qt3 0 {vdd}
xqaf outp outn ip in qp qn qt0 qt1 qt2 qt3 vdd 0 qaf

.control
set num_threads=1
tran 0.1n 200n
meas tran active_supply find i(vdd) at=9n
meas tran pd_supply find i(vdd) at=199n
meas tran pd_gate_bias find v(xbalun.vb) at=199n
let active = -active_supply*1000
let pd = -pd_supply*1e6
echo "balun_active_supply = $&active"
echo "balun_pd_supply = $&pd"
echo "balun_pd_gate_bias = $&pd_gate_bias"
.endc
.end

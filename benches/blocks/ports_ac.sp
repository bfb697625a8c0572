frovec ports: RF_IN and differential output impedance, gain and S11 from 10 MHz to 10 GHz, RF_IN DC path, state 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/balun.spice
.include cells/qaf.spice
.include cells/gilbert_core.spice
.include cells/bias_dac.spice
.include cells/out_buffer.spice
.include cells/vga.spice
.include cells/frovec_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/decoder/phase_decoder_cells.spice
.include benches/common/fixture.spice
.include benches/logic/host.spice

.param vdd=1.8

* supplies and reference
vvdd vdd 0 {vdd}
vvddref vddref 0 {vdd}
vvddhost vddhost 0 {vdd}
xmirror iref vdd vddref iref_mirror

* 50 ohm source, and a test current into the output for the second sweep
vrf src 0 dc 0 ac 1
rsource src rf_in 50
xload outp outn macro_load
itest outn outp dc 0 ac 0

* A second copy of the load, driven on its own, gives its admittance so that the
* macro's output impedance can be taken out of the loaded one.
vloadref loadref 0 dc 0 ac 1
xloadref loadref 0 macro_load

* state 0, TRIM 0, QTRIM mid-scale, enabled
vh_phase0 h_phase0 0 0
vh_phase1 h_phase1 0 0
vh_phase2 h_phase2 0 0
vh_phase3 h_phase3 0 0
vh_trim0 h_trim0 0 0
vh_trim1 h_trim1 0 0
vh_trim2 h_trim2 0 0
vh_trim3 h_trim3 0 0
vh_qtrim0 h_qtrim0 0 0
vh_qtrim1 h_qtrim1 0 0
vh_qtrim2 h_qtrim2 0 0
vh_qtrim3 h_qtrim3 0 {vdd}
vh_en h_en 0 {vdd}

* pins through the host's kit buffers
xdrive_phase0 h_phase0 phase0 vddhost host_driver
xdrive_phase1 h_phase1 phase1 vddhost host_driver
xdrive_phase2 h_phase2 phase2 vddhost host_driver
xdrive_phase3 h_phase3 phase3 vddhost host_driver
xdrive_trim0 h_trim0 trim0 vddhost host_driver
xdrive_trim1 h_trim1 trim1 vddhost host_driver
xdrive_trim2 h_trim2 trim2 vddhost host_driver
xdrive_trim3 h_trim3 trim3 vddhost host_driver
xdrive_qtrim0 h_qtrim0 qtrim0 vddhost host_driver
xdrive_qtrim1 h_qtrim1 qtrim1 vddhost host_driver
xdrive_qtrim2 h_qtrim2 qtrim2 vddhost host_driver
xdrive_qtrim3 h_qtrim3 qtrim3 vddhost host_driver
xdrive_en h_en en vddhost host_driver

xdut rf_in outp outn iref phase0 phase1 phase2 phase3 trim0 trim1 trim2 trim3
+ qtrim0 qtrim1 qtrim2 qtrim3 en vdd 0 frovec_core

.control
set num_threads=1
save v(src) v(rf_in) v(outp) v(outn) i(vloadref) i(vrf)

* DC path of RF_IN: the source held at 0.9 V, as a DC-coupled driver would hold the pin
alter vrf dc = 0.9
op
if length(v(rf_in)) ne 1
  echo "error = RF_IN operating point failed"
  quit 1
end
let rf_in_dc_ua = 0 - 1e6*i(vrf)
let rf_in_dc_conductance_us = rf_in_dc_ua/v(rf_in)
echo "rf_in_dc_ua = $&rf_in_dc_ua"
echo "rf_in_dc_conductance_us = $&rf_in_dc_conductance_us"
destroy all
alter vrf dc = 0

* input sweep: Z = 50 V(rf_in) / (V(src) - V(rf_in))
ac dec 40 1e7 1e10
if length(frequency) ne 121
  echo "error = input sweep failed"
  quit 1
end
write ports_input.raw v(src) v(rf_in) v(outp) v(outn)
let zin = 50*v(rf_in)/(v(src)-v(rf_in))
let s11 = (zin-50)/(zin+50)
let gain = (v(outp)-v(outn))/v(rf_in)
let zin_re = real(zin)
let zin_im = imag(zin)
let band = (frequency ge 1e8) and (frequency le 1.0001e10)
let zin_re_band = zin_re*band + 1e9*(1-band)
let zin_re_min = vecmin(zin_re_band)
echo "zin_re_min_ohm = $&zin_re_min"
meas ac zin_re_2g45_ohm find zin_re at=2.45e9
meas ac zin_im_2g45_ohm find zin_im at=2.45e9
let s11_db = db(s11)
meas ac s11_2g45_db find s11_db at=2.45e9
let gain_db = db(gain)
meas ac gain_2g45_db find gain_db at=2.45e9
meas ac gain_83m_db find gain_db at=83e6
meas ac gain_peak_db max gain_db from=1e7 to=1e10
destroy all

* output sweep: source off, 1 A differential into OUTP, load admittance removed
alter @vrf[acmag] = 0
alter @itest[acmag] = 1
ac dec 40 1e7 1e10
if length(frequency) ne 121
  echo "error = output sweep failed"
  quit 1
end
let zout = 1/(1/(v(outp)-v(outn)) + i(vloadref))
write ports_output.raw v(outp) v(outn) i(vloadref)
let zout_re = real(zout)
let band = (frequency ge 1e8) and (frequency le 1.0001e10)
let zout_re_band = zout_re*band + 1e9*(1-band)
let zout_re_min = vecmin(zout_re_band)
echo "zout_re_min_ohm = $&zout_re_min"
meas ac zout_re_2g45_ohm find zout_re at=2.45e9
.endc
.end

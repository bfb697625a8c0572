QTRIM sweep of the QAF inside frovec_core at 2.45 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/balun.spice
.include ../../cells/qaf.spice
.include ../../cells/gilbert_core.spice
.include ../../cells/bias_dac.spice
.include ../../cells/out_buffer.spice
.include ../../cells/vga.spice
.include ../../cells/frovec_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/decoder/phase_decoder_cells.spice
.include ../common/fixture.spice
.include ../logic/host.spice

.param vdd=1.8

* supplies and reference
vvdd vdd 0 {vdd}
vvddref vddref 0 {vdd}
vvddhost vddhost 0 {vdd}
xmirror iref vdd vddref iref_mirror

* 50 ohm source and the macro's load
vrf src 0 dc 0 ac 1
rsource src rf_in 50
xload outp outn macro_load

* pins, driven by alter in the sweep
vh_phase0 h_phase0 0 0
vh_phase1 h_phase1 0 {vdd}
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
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(outp) v(outn) v(vdd)
let keep = 0*vector(3)

op
let qaf_dc_level = v(xdut.ip)
echo "qaf_dc_level = $&qaf_dc_level"
let keep[2] = v(vdd)
destroy all

* QAF quadrature at the corner, with the macro in state 2 so both VGA inputs carry 8 units
set best_code = -1
set best_error = 1000
set best_phase = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = keep[2]*($code - 2*floor($code/2))
  alter vh_qtrim0 dc=$&level
  let level = keep[2]*(floor($code/2) - 2*floor($code/4))
  alter vh_qtrim1 dc=$&level
  let level = keep[2]*(floor($code/4) - 2*floor($code/8))
  alter vh_qtrim2 dc=$&level
  let level = keep[2]*floor($code/8)
  alter vh_qtrim3 dc=$&level
  ac lin 1 2.45e9 2.45e9
  if length(frequency) ne 1
    echo "error = ac failed at code $code"
    quit 1
  end
  let phase = 180/pi*ph((v(xdut.qp) - v(xdut.qn))/(v(xdut.ip) - v(xdut.in)))
  let error = abs(phase - 90)
  echo "phase_q_minus_i_code$code = $&phase"
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code
    set best_phase = "$&phase"
  end
  destroy all
end
echo "best_code = $best_code"
echo "best_phase = $best_phase"

* The production trim picks QTRIM at 1.8 V and 25 C from the step between states 0 and 4
* at the output, so the same search is run here with the corner's process and passives.
alter vvdd dc=1.8
alter vvddref dc=1.8
alter vvddhost dc=1.8
alter vh_en dc=1.8
alter vh_phase1 dc=0
option temp=25
set trim_code = -1
set trim_error = 1000
set trim_step = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = 1.8*($code - 2*floor($code/2))
  alter vh_qtrim0 dc=$&level
  let level = 1.8*(floor($code/2) - 2*floor($code/4))
  alter vh_qtrim1 dc=$&level
  let level = 1.8*(floor($code/4) - 2*floor($code/8))
  alter vh_qtrim2 dc=$&level
  let level = 1.8*floor($code/8)
  alter vh_qtrim3 dc=$&level
  alter vh_phase2 dc=0
  ac lin 1 2.45e9 2.45e9
  if length(frequency) ne 1
    echo "error = ac failed at code $code, state 0"
    quit 1
  end
  let keep[0] = real(v(outp) - v(outn))
  let keep[1] = imag(v(outp) - v(outn))
  destroy all
  alter vh_phase2 dc=1.8
  ac lin 1 2.45e9 2.45e9
  if length(frequency) ne 1
    echo "error = ac failed at code $code, state 4"
    quit 1
  end
  let step = 180/pi*ph((v(outp) - v(outn))/(keep[0] + j(keep[1])))
  let error = abs(step - 90)
  echo "step_0_to_4_code$code = $&step"
  if error < $trim_error
    set trim_error = "$&error"
    set trim_code = $code
    set trim_step = "$&step"
  end
  destroy all
end
let low_side = $trim_code
let high_side = 15 - $trim_code
let margin = (low_side + high_side - abs(low_side - high_side))/2
echo "trim_code = $trim_code"
echo "trim_step = $trim_step"
echo "trim_margin_codes = $&margin"
.endc
.end

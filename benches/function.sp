frovec function: 16 phase states at 2.45 GHz, decoder as kit cells in the run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/balun.spice
.include ../cells/qaf.spice
.include ../cells/gilbert_core.spice
.include ../cells/bias_dac.spice
.include ../cells/out_buffer.spice
.include ../cells/vga.spice
.include ../cells/frovec_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/decoder/phase_decoder_cells.spice
.include common/fixture.spice
.include logic/host.spice

.param vdd=1.8
.param tstart=100n
.param tstate=50n

* supplies and reference
vvdd vdd 0 {vdd}
vvddref vddref 0 {vdd}
vvddhost vddhost 0 {vdd}
xmirror iref vdd vddref iref_mirror

* 2.45 GHz tone, 10 mV peak, through 50 ohm
vrf src 0 dc 0 sin(0 10m 2.45g)
rsource src rf_in 50
xload outp outn macro_load

* phase state counts up every 50 ns from 100 ns
vh_phase0 h_phase0 0 pulse(0 {vdd} {tstart+tstate} 100p 100p {tstate-100p} {2*tstate})
vh_phase1 h_phase1 0 pulse(0 {vdd} {tstart+2*tstate} 100p 100p {2*tstate-100p} {4*tstate})
vh_phase2 h_phase2 0 pulse(0 {vdd} {tstart+4*tstate} 100p 100p {4*tstate-100p} {8*tstate})
vh_phase3 h_phase3 0 pulse(0 {vdd} {tstart+8*tstate} 100p 100p {8*tstate-100p} {16*tstate})

* TRIM 0, QTRIM mid-scale, enabled
vh_trim0 h_trim0 0 0
vh_trim1 h_trim1 0 0
vh_trim2 h_trim2 0 0
vh_trim3 h_trim3 0 0
vh_qtrim0 h_qtrim0 0 0
vh_qtrim1 h_qtrim1 0 0
vh_qtrim2 h_qtrim2 0 0
vh_qtrim3 h_qtrim3 0 {vdd}
vh_en h_en 0 {vdd}

* control pins through the host's kit buffers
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
save v(outp) v(outn) v(rf_in) i(vvdd)
tran 20p 900n 0 20p
write function.raw v(outp) v(outn) v(rf_in) i(vvdd)
.endc
.end

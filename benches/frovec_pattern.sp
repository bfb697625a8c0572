frovec pattern: codes written through LOAD and TLOAD, read back as phase steps and gains, register and decoder as kit cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/balun.spice
.include ../cells/qaf.spice
.include ../cells/gilbert_core.spice
.include ../cells/bias_dac.spice
.include ../cells/out_buffer.spice
.include ../cells/vga.spice
.include ../cells/frovec_core.spice
.include ../cells/frovec.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/decoder/phase_decoder_cells.spice
.include ../build/ctrl_regs/ctrl_regs_cells.spice
.include common/fixture.spice
.include logic/host.spice

.param vdd=1.8

* supplies and reference
vvdd vdd 0 {vdd}
vvddref vddref 0 {vdd}
vvddhost vddhost 0 {vdd}
xmirror iref vdd vddref iref_mirror

* 2.45 GHz tone, 10 mV peak, through 50 ohm
vrf src 0 dc 0 sin(0 10m 2.45g)
rsource src rf_in 50
xload outp outn macro_load

* 50 MHz clock, falling edges at 20 ns and every 20 ns after
vh_clk h_clk 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)

* Reset stays released. It forces power-down, and the wake-up would double the run; the
* power-down bench holds it instead. The first write sets every register before the
* first window.
vh_rst_n h_rst_n 0 {vdd}
vh_en h_en 0 {vdd}

* Writes, strobed at falling edges (pins in parentheses are not strobed):
*   20 ns  LOAD, TLOAD  state 6, TRIM 0, QTRIM 8
*   60 ns  LOAD         state 9 (TRIM +6, QTRIM 12)
*   80 ns  LOAD         state 10 (TRIM -4, QTRIM 5)
*  100 ns  TLOAD        TRIM +7, QTRIM 8 (state 2)
*  120 ns  TLOAD        TRIM -8, QTRIM 8 (state 13)
*  140 ns  TLOAD        TRIM 0, QTRIM 15 (state 1)
*  160 ns  TLOAD        TRIM 0, QTRIM 0 (state 4)
* The first window is 40 ns long, because the registers come out of the operating point in
* any state, and a tail that carried no current needs 20 to 30 ns to start.
* The host changes the pins 2 ns after a rising edge: PHASE_IN 28 ns ahead of its strobe,
* so it already holds the next code when LOAD rises, and TRIM_IN and QTRIM_IN 8 ns ahead,
* because TLOAD takes them from the pins.
vh_phase0 h_phase0 0 pwl(0n 0 32n 0 32.2n {vdd} 52n {vdd} 52.2n 0 92n 0 92.2n {vdd} 132n {vdd} 132.2n 0)
vh_phase1 h_phase1 0 pwl(0n {vdd} 32n {vdd} 32.2n 0 52n 0 52.2n {vdd} 92n {vdd} 92.2n 0)
vh_phase2 h_phase2 0 pwl(0n {vdd} 32n {vdd} 32.2n 0 92n 0 92.2n {vdd} 112n {vdd} 112.2n 0 132n 0 132.2n {vdd})
vh_phase3 h_phase3 0 pwl(0n 0 32n 0 32.2n {vdd} 72n {vdd} 72.2n 0 92n 0 92.2n {vdd} 112n {vdd} 112.2n 0)
vh_trim0 h_trim0 0 pwl(0n 0 92n 0 92.2n {vdd} 112n {vdd} 112.2n 0)
vh_trim1 h_trim1 0 pwl(0n 0 52n 0 52.2n {vdd} 72n {vdd} 72.2n 0 92n 0 92.2n {vdd} 112n {vdd} 112.2n 0)
vh_trim2 h_trim2 0 pwl(0n 0 52n 0 52.2n {vdd} 112n {vdd} 112.2n 0)
vh_trim3 h_trim3 0 pwl(0n 0 72n 0 72.2n {vdd} 92n {vdd} 92.2n 0 112n 0 112.2n {vdd} 132n {vdd} 132.2n 0)
vh_qtrim0 h_qtrim0 0 pwl(0n 0 72n 0 72.2n {vdd} 92n {vdd} 92.2n 0 132n 0 132.2n {vdd} 152n {vdd} 152.2n 0)
vh_qtrim1 h_qtrim1 0 pwl(0n 0 132n 0 132.2n {vdd} 152n {vdd} 152.2n 0)
vh_qtrim2 h_qtrim2 0 pwl(0n 0 52n 0 52.2n {vdd} 92n {vdd} 92.2n 0 132n 0 132.2n {vdd} 152n {vdd} 152.2n 0)
vh_qtrim3 h_qtrim3 0 pwl(0n {vdd} 72n {vdd} 72.2n 0 92n 0 92.2n {vdd} 152n {vdd} 152.2n 0)
vh_load h_load 0 pwl(0n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0)
vh_tload h_tload 0 pwl(0n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0)

xdrive_clk h_clk clk vddhost host_driver
xdrive_rst_n h_rst_n rst_n vddhost host_driver
xdrive_en h_en en vddhost host_driver
xdrive_load h_load load vddhost host_driver
xdrive_tload h_tload tload vddhost host_driver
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

xdut rf_in outp outn iref clk rst_n load tload phase0 phase1 phase2 phase3 trim0 trim1 trim2 trim3
+ qtrim0 qtrim1 qtrim2 qtrim3 en vdd 0 frovec

.control
set num_threads=1
save v(outp) v(outn) v(rf_in) v(clk) v(load) v(tload) v(phase0) v(phase1) v(phase2) v(phase3)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(qtrim0) v(qtrim1) v(qtrim2) v(qtrim3)
tran 20p 180n 0 20p
write pattern.raw v(outp) v(outn) v(rf_in) v(clk) v(load) v(tload) v(phase0) v(phase1) v(phase2) v(phase3)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(qtrim0) v(qtrim1) v(qtrim2) v(qtrim3)
.endc
.end

frovec power-down current: reset held, then a mixed state with trim written and EN low, then reset held again with CLK running, register and decoder as the kit cells' extracted layouts on VDD, with the differential load alone and with a next stage biased at 0.75 V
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
.include ../build/kit_cells/kit_cells_pex.spice
.include ../build/kit_cells/phase_decoder_pex.spice
.include ../build/kit_cells/ctrl_regs_pex.spice
.include common/fixture.spice
.include logic/host.spice

.param vdd=1.8

* the mirror output is on vdd, so its leakage into IREF counts
vvdd vdd 0 {vdd}
vvddref vddref 0 {vdd}
vvddhost vddhost 0 {vdd}
xmirror iref vdd vddref iref_mirror

vrf src 0 dc 0 sin(0 10m 2.45g)
rsource src rf_in 50
xload outp outn macro_load

* next stage's input bias
* The transient runs twice, first with these resistors altered to 1 Tohm, which leaves the
* differential load alone, then at 10 kohm, where an output driven anywhere but 0.75 V in
* power-down draws current from vnext.
vnext nextbias 0 0.75
rnextp outp nextbias 10k
rnextn outn nextbias 10k

* Reset is held to 70 ns with EN_IN high, so RST_N alone must power the macro down.
* EN_IN falls at 60 ns. Two clock cycles then load state 3, TRIM +7 and QTRIM 8, which
* set every steering switch and trim leg, and the clock stops at 110 ns so both windows
* (20 to 60 ns and 160 to 260 ns) hold static current only. From 260 ns the clock runs at
* 50 MHz again with LOAD and TLOAD low, as a host may leave it in power-down, and the third
* window (280 to 380 ns, five whole periods) holds the register's clock current too.
* RST_N falls again at 385 ns with the clock still running and state 3 still on the PHASE pins,
* so the fourth window (400 to 480 ns, four whole periods) holds a reset that keeps the shadow
* away from the pins while CLK runs.
vh_rst_n h_rst_n 0 pwl(0 0 70n 0 70.2n {vdd} 385n {vdd} 385.2n 0)
vh_en h_en 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
vh_clk h_clk clk_free pwl(0 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0)
vh_clk_free clk_free 0 pulse(0 {vdd} 260n 0.2n 0.2n 9.8n 20n)
vh_load h_load 0 pwl(0 0 110n 0 110.2n {vdd} 120n {vdd} 120.2n 0)
vh_phase0 h_phase0 0 {vdd}
vh_phase1 h_phase1 0 {vdd}
vh_phase2 h_phase2 0 0
vh_phase3 h_phase3 0 0
vh_trim0 h_trim0 0 {vdd}
vh_trim1 h_trim1 0 {vdd}
vh_trim2 h_trim2 0 {vdd}
vh_trim3 h_trim3 0 0
vh_qtrim0 h_qtrim0 0 0
vh_qtrim1 h_qtrim1 0 0
vh_qtrim2 h_qtrim2 0 0
vh_qtrim3 h_qtrim3 0 {vdd}

xdrive_rst_n h_rst_n rst_n vddhost host_driver
xdrive_en h_en en vddhost host_driver
xdrive_clk h_clk clk vddhost host_driver
xdrive_load h_load load vddhost host_driver
xdrive_tload h_load tload vddhost host_driver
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
save i(vvdd) i(vnext) v(outp) v(outn) v(xdut.phase_q0) v(xdut.phase_q1) v(xdut.trim_q2) v(xdut.qtrim_q3) v(xdut.en_q)
set worst_ua = 0
set complete_both = 1

* Each pass is a new plot, so a measure that fails leaves no value of the other pass behind,
* and complete stays 0 unless every measure and check of the pass ran.
foreach rnext 1e12 10k
  alter rnextp resistance = $rnext
  alter rnextn resistance = $rnext
  tran 50p 480n 0 50p
  let complete = 0
  meas tran idd_reset avg i(vvdd) from=20n to=60n
  meas tran idd_written avg i(vvdd) from=160n to=260n
  meas tran idd_clocked avg i(vvdd) from=280n to=380n
  meas tran idd_reset_clocked avg i(vvdd) from=400n to=480n
  meas tran inext_reset avg i(vnext) from=20n to=60n
  meas tran inext_written avg i(vnext) from=160n to=260n
  meas tran inext_clocked avg i(vnext) from=280n to=380n
  meas tran inext_reset_clocked avg i(vnext) from=400n to=480n
  meas tran outp_level avg v(outp) from=160n to=260n
  meas tran outn_level avg v(outn) from=160n to=260n

  * the written state must have reached the decoder, the second reset must have cleared it, and
  * EN must be low in every window
  meas tran phase_q0 find v(xdut.phase_q0) at=160n
  meas tran phase_q1 find v(xdut.phase_q1) at=160n
  meas tran trim_q2 find v(xdut.trim_q2) at=160n
  meas tran qtrim_q3 find v(xdut.qtrim_q3) at=160n
  meas tran en_reset max v(xdut.en_q) from=20n to=60n
  meas tran en_written max v(xdut.en_q) from=160n to=480n
  meas tran phase_q0_clocked find v(xdut.phase_q0) at=380n
  meas tran phase_q0_reset_clocked find v(xdut.phase_q0) at=400n
  meas tran trim_q2_reset_clocked find v(xdut.trim_q2) at=400n
  let written = phase_q0 gt 0.9 and phase_q1 gt 0.9 and trim_q2 gt 0.9 and qtrim_q3 gt 0.9 and en_reset lt 0.9 and en_written lt 0.9 and phase_q0_clocked gt 0.9 and phase_q0_reset_clocked lt 0.9 and trim_q2_reset_clocked lt 0.9

  * worst of the VDD current and the magnitude of the 0.75 V source's current
  let idd_reset_ua = -idd_reset * 1e6
  let idd_written_ua = -idd_written * 1e6
  let idd_clocked_ua = -idd_clocked * 1e6
  let inext_reset_ua = abs(inext_reset) * 1e6
  let inext_written_ua = abs(inext_written) * 1e6
  let inext_clocked_ua = abs(inext_clocked) * 1e6
  let idd_reset_clocked_ua = -idd_reset_clocked * 1e6
  let inext_reset_clocked_ua = abs(inext_reset_clocked) * 1e6
  compose idd_all values $worst_ua $&idd_reset_ua $&idd_written_ua $&idd_clocked_ua $&idd_reset_clocked_ua $&inext_reset_ua $&inext_written_ua $&inext_clocked_ua $&inext_reset_clocked_ua
  let idd_worst_ua = vecmax(idd_all)
  echo "outputs to 0.75 V through $rnext ohm, VDD and 0.75 V source: held in reset $&idd_reset_ua and $&inext_reset_ua uA; state 3, TRIM +7 written with EN low $&idd_written_ua and $&inext_written_ua uA; the same with CLK at 50 MHz $&idd_clocked_ua and $&inext_clocked_ua uA; held in reset again with CLK at 50 MHz and state 3 on the pins $&idd_reset_clocked_ua and $&inext_reset_clocked_ua uA; outputs at $&outp_level and $&outn_level V"
  let complete = $complete_both and written and length(idd_all) eq 9 and length(outp_level) eq 1 and length(outn_level) eq 1
  set complete_both = $&complete
  set worst_ua = $&idd_worst_ua
end

if $complete_both
  echo "idd_ua = $worst_ua"
else
  echo "pd: a measure failed, or the register did not take state 3 and TRIM +7, or the second reset did not clear them, or EN was not low, in one of the two load cases"
endif
.endc
.end

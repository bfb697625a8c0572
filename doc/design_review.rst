Design review
=============

The plan was reviewed before any circuit work, each finding with a failing case, and the
design was reviewed again after the changes listed in the architecture's "Changes against the
first plan". This table keeps every finding with what was done about it and the bench, row or
test that covers it. Figures are from the schematic, from the sign-off run named in the
README unless a bench is named.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The QAF's I/Q split is 2 atan(Q) with fixed coils, so the kit's poly and MIM spread
       move it by about +/-12 deg between corners, and an amplitude trim can't reach states
       4 and 12.
     - high
     - QTRIM scales 2R from +46% to -29% with NMOS-switched poly branches. Production trim
       sets QTRIM from the 0-to-4 step, then TRIM. The first range (+30% to -25%) reached
       only 87.5 deg at ss_hot, the present one 90.6 deg. RMS phase error after trim is
       5.8 deg or less over every corner and sample.
     - qaf_qtrim bench, rows qaf_quadrature_low and qaf_quadrature_high at every corner;
       trim bench at every corner and sample
   * - R2
     - The QAF's input is about 13 ohm a side, so a balun with 25 ohm loads loses most of
       its current and the mean gain lands near -3.8 dB.
     - high
     - The balun is a transconductor with 80 ohm loads. Its input is 12.3 to 16.1 ohm over
       corners. Its gain is limited by a different cause (B1).
     - balun_qaf bench, rows balun_qaf_input and balun_qaf_gain; row gain_avg
   * - R3
     - In power-down the IREF shunt passes the bench's 50 uA, so pd reads about 51 uA.
     - high
     - A transmission gate opens the IREF path and the diode gate is pulled to VSS. The
       bench's mirror output runs on the macro's VDD and its reference leg on its own
       supply. pd reads 0.78 uA at ff_hot.
     - pd bench, row pd_current; planted fault iref_switch_tied_on
   * - R4
     - Nothing fixed which QAF output leads, and a swapped I/Q sign passes only states 0
       and 8.
     - medium
     - QP leads IP by construction of the QAF chains, and the decoder holds the 16-row
       table.
     - qaf_qtrim bench (signed Q-I phase); function row; test_swapped_iq_sign_is_caught_by_wrap
   * - R5
     - The quad source pole moves with tail current, about 3.5 deg RMS that no trim
       removes.
     - medium
     - A constant 160 uA bleed at each quad source and a neutralising MIM from each drain
       to the opposite gate. With the pairs doubled for gain the spread is 4.0 deg at tt and
       5.1 deg at ss_hot against 3 deg. Open, though phase_error is met.
     - gilbert_phase bench, row gilbert_path_phase
   * - R6
     - Followers with the body at VSS cap the buffer near -1.8 dB, and a 200 ohm VGA load
       drops 0.47 V at res high and 85 C.
     - medium
     - Low-VT followers with the body at the source (deep n-well in layout), buffer gain
       -1.1 to -1.5 dB. The VGA load is 113 ohm.
     - out_buffer bench, row buffer_gain; headroom bench
   * - R7
     - Wake-up is limited by gate lines slewing in series, 115 ns in the weakest state.
     - medium
     - The slowest line turned out to be VCM, which recharged four 1.9 pF coupling caps
       from 50 uA (B5). After the fix the worst wake-up is 99 ns, at ss_hot.
     - wakeup bench in state 0 and in state 3 at TRIM -8, row wakeup
   * - R8
     - The model bench had no transistor figure to compare with.
     - medium
     - The model is not built yet. Its bench will run the transistor macro's AC sweep in
       the same session.
     - signoff/pending (model_agreement)
   * - R9
     - Loading 16 states serially made the function deck 22 CPU-min a corner.
     - medium
     - Phase pins step in parallel every 50 ns. The trim bench runs in one ngspice session,
       measures only the states a code touches and finds its codes by ternary search.
     - timed CI run, README
   * - R10
     - A function row on absolute phase fails at ss_hot before any trim acts.
     - medium
     - The function figure counts steps from k-1 to k within 22.5 +/- 11.25 deg. 16 of 16
       at every corner.
     - function bench, rows function_typ and function

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - Extra wiring capacitance on the drawn core's I and Q inputs raises the phase error
       while the trim bench still simulates the schematic core.
     - high
     - Not built yet. Once gilbert_core is drawn, its extracted netlist replaces the
       schematic in every macro bench, with its own kind analog configuration.
     - signoff/pending (drawn_core)
   * - S2
     - EN reaches the core through a clocked register, adding up to 40 ns and a clock
       restart to the wake-up time.
     - medium
     - Not built yet. EN passes around ctrl_regs as a direct pin forced low by RST_N, and
       the wake-up bench is timed from that pin.
     - signoff/pending (ctrl_regs)
   * - S3
     - With the QAF near 1.3 V, the QTRIM switches have almost no gate drive at ss_cold, and
       branches chosen at 25 C fade there.
     - high
     - PMOS balun with loads to VSS, so the QAF sits at 0.36 to 0.44 V and the NMOS switches
       get at least 1.25 V of drive. The VGA inputs are AC-coupled. At ss_cold the QTRIM
       search finds 89.6 deg.
     - qaf_qtrim bench at ss_cold
   * - S4
     - The pd deck ran the logic through d_cosim, which draws nothing from VDD.
     - medium
     - The pd bench runs the decoder as synthesised kit cells on VDD. ctrl_regs will join it
       when built.
     - pd bench, row pd_current

Review of the changed plan
--------------------------

The changed plan was read against the specification alone. A1, A2 and A4 were checked in
small simulations of the reviewer's own, A3, A6 and A7 by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - A1
     - With the balun's gates pulled low in power-down, the whole VDD sits across the off
       10 mA PMOS tail. At L = 0.15 um it leaks about 13.5 uA at ff, 85 C.
     - high
     - The tail is drawn at L = 0.35 um. The macro draws 0.78 uA at ff_hot.
     - pd bench, row pd_current
   * - A2
     - gm falls by 0.7 to 0.9 dB from tt to ss, 85 C, so -0.8 dB at typical becomes about
       -1.8 dB at ss_hot before extraction.
     - medium
     - Confirmed: gain_avg was -2.77 dB at ss_hot and -4.21 dB at ff_hot. Wider VGA pairs
       and a larger load brought them to -1.10 dB and -2.70 dB. ff_hot stays open.
     - row gain_avg, signoff/pending
   * - A3
     - If the bench mirror's reference leg sits on the measured VDD, pd reads 50 uA.
     - medium
     - Already handled. The reference leg has its own supply (benches/common/fixture.spice).
     - pd bench
   * - A4
     - An NMOS-only IREF switch above a 0.81 V diode passes 10% less at ss_cold.
     - low
     - Already handled. The switch is a transmission gate.
     - headroom and wakeup benches at ss_cold
   * - A5
     - A joint QTRIM and TRIM search is 4096 operating points a sample.
     - low
     - The search is sequential, QTRIM first, and each code touches only the mixed states.
     - trim bench, timed CI run
   * - A6
     - The self-biased tail mirrors have no start-up bench.
     - low
     - The wake-up bench starts every gate line from its off rail and includes state 3 at
       TRIM -8, the 20 uA case.
     - wakeup bench
   * - A7
     - The specification asks that a memory writes and reads a pattern in the whole-circuit
       run, and ctrl_regs has no such rule.
     - low
     - Not built yet. The whole-circuit bench of frovec writes a pattern into ctrl_regs and
       reads it back at every corner.
     - signoff/pending (ctrl_regs)

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - B1
     - A pair driven on one gate puts gm/2 of its signal current into each side, so the
       balun and QAF give -5.0 dB at tt and -6.6 dB at ff_hot instead of -1.5 dB.
     - high
     - Open. A common-gate plus common-source balun gave about 5 dB more at the same
       current as a block, but is not yet biased over corners.
     - balun_qaf bench, row gain_avg
   * - B2
     - ngspice 45's d_cosim drops output events of the decoder RTL.
     - medium
     - Every bench runs the synthesised decoder cells. Open as a tool fault.
     - benches/blocks/decoder_cosim_tran.sp, signoff/pending (decoder_cosim)
   * - B3
     - Junction areas written with a ``p`` suffix lost every junction capacitance of two
       blocks.
     - medium
     - Suffixes removed, path phase measured again.
     - gilbert_phase bench
   * - B4
     - The trim bench grew past 8 GB a process and was killed.
     - medium
     - Plots are destroyed after each read.
     - trim bench
   * - B5
     - VCM recharged the VGA coupling caps from 50 uA, so the wake-up took 161 ns at tt and
       190 ns at ss_cold.
     - high
     - VCM from 400 uA, 2 kohm bias resistors, 200 uA on IBAL and IBUF. Wake-up is 51 ns at
       tt and 99 ns at ss_hot.
     - wakeup bench, row wakeup
   * - B6
     - The weak path's tail bottom devices sat 7.5 mV above VDSAT at ss_hot in the
       self-biased cascode.
     - medium
     - Cascodes twice as wide, a longer bias resistor and a higher VCM. 54 mV at ss_hot.
     - headroom bench, row headroom

Review of the first cut
-----------------------

The landed first cut was reviewed against the specification on the schematic. Each finding
below has its failing case as found, and the figures after the fix are from the schematic in
the runs named, unless the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - gain_avg was -2.70 dB at ff_hot and -3.45 dB at ff, 1.71 V, 85 C (trim bench), where
       headroom read 43 mV. Rows apply from 1.71 to 1.89 V.
     - high
     - Balun coupling and AC-ground caps 10 pF and pair 1280 um, VGA coupling caps 2.9 pF,
       buffer cascodes and followers resized, VCM replica partly n-diffusion, and the core's
       cross bleed, which raised the axis gain by 0.9 to 1.7 dB (doc/notes/integration.rst,
       attempt 4). The VGA load then came back from 3.2 to 2.5 um for the low-VT quads (C10).
       gain_avg is -0.54 dB at ff, 1.71 V and +0.12 dB at ff_hot (trim bench, schematic),
       and -1.00 dB and -0.35 dB with the core extracted (make corners, nominal).
     - rows gain_avg and gain_avg_ff_1v71 on the extracted core, headroom_ff_1v71
   * - C2
     - Mismatch sample 2 lost 1.0 to 1.3 dB of average gain at every corner.
     - medium
     - Two small devices set currents that the whole macro scales from. The DAC's IREF diode
       and its 1:1 copy were 4/0.5 um (7% low in that sample) and are now 8/1 um. The tail
       mirror's single 12 um reference unit gave 8% less and is unchanged. Over ten samples no
       sample fell more than 0.56 dB below nominal. Over 50 samples with the core extracted
       the least is 0.71 dB below nominal at tt and -0.86 dB at ff_hot (make corners).
     - trim bench samples in CI, make corners record
   * - C3
     - QTRIM sat on code 15 at ss_cold and ss_hot in every sample and on 5 at ff_hot.
     - high
     - The range is +38% to -33% of 2R, and the production trim picks 3 with low poly and MIM,
       7 with nominal and 11 or 12 with high, with at least three codes free on the nearer
       side at every corner and crossing (qaf_qtrim bench). The block bench's 7 and 10 came from
       nominal passives at ss, a search at the corner's temperature, and the off-path leak.
     - row qtrim_margin, make crossed record
   * - C4
     - The path with no tail current added 5.5% (I) and 6.4% (Q) of the on path at a fixed
       sign, up to 3 deg of error that no trim removes.
     - high
     - The idle path takes the other path's polarity, so state k + 8 is the exact negative of
       state k (make typ: state 8 at 180.0 deg). Driving both halves of the idle quad on was
       tried and lost 0.5 dB in the axis states with the larger bleed.
     - tests/test_decoder.py (k + 8 flips both quads), function and trim benches
   * - C5
     - RF_IN had a negative input resistance from 1.1 to 7 GHz, -7.4 ohm at 2.45 GHz.
     - high
     - The driven balun gate is a source follower into the tail capacitance. A 200 ohm poly
       shunt at RF_IN keeps the least real part at 4.0 to 4.8 ohm from 0.1 to 10 GHz at every
       corner and crossing, and S11 is -2.8 dB at tt. The output stays passive (47.7 ohm least).
     - ports bench, rows rf_in_passive and output_passive
   * - C6
     - Gain at 83 MHz was +13.5 dB against +1.6 dB at 2.45 GHz.
     - low
     - Below resonance the QAF's 2.66 pF caps block both chains, so the balun's loads alone set
       its gain. No cheap fix, explained in the balun and QAF note, and plotted from 10 MHz to
       10 GHz with S11.
     - doc/plots/ports_wideband.png (tools/plot_ports.py)
   * - C7
     - Block benches loaded their blocks with stale hand copies of the next stage.
     - medium
     - balun_qaf, qaf_qtrim, gilbert_phase and out_buffer now instantiate the real blocks from
       cells/ and run the whole chain where it matters. Their rows were run again.
     - the four block benches
   * - C8
     - The headroom bench named schematic devices, which an extraction renumbers.
     - medium
     - Devices are found by their gate and channel nets in the netlist the bench is handed, so
       the extracted core is judged. A role with no device stops the bench.
     - headroom bench, tests/test_devices.py
   * - C9
     - The wake-up bench took its settled reference from its own transient, where a slow tail
       could hide.
     - low
     - The transient drifts by 0.014 deg and 0.004 dB between 200 and 395 ns after EN (tt), and
       stays 0.7 deg and 0.03 dB from AC because of the 20 ps step (0.1 deg with 5 ps). The post
       script prints that drift in every run. With the core extracted the offset from AC is
       0.68 to 0.87 deg and at most 0.04 dB at every corner (make corners).
     - wakeup bench, settled bench in make corners (doc/notes/benches.rst)
   * - C10
     - With the 3.2 um VGA load the low-VT quads went into triode at ff with high poly (-21 mV
       at ff_hot_rchigh), while regular-VT quads left the I pair at 28 mV at ss_hot.
     - high
     - VGA load 2.5 um, 61 mV at ff_hot_rchigh and 56 mV at ss_hot (headroom bench, schematic).
     - make crossed record, row headroom

Crossed corners
---------------

Each block's shortest bench and the trim bench were run once outside CI at the crossings of
benches/crossed_corners.toml (``make crossed``, with the drawn core extracted, record in
doc/crossed_record.rst): slow devices with low poly and MIM, fast devices with high poly and MIM,
fast devices hot at 1.71 V and cold at 1.89 V, and sf and fs at both ends. The locked corners
stay as they are.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - ff with high poly and MIM (ff_hot_rchigh): the low-VT quads were in triode, -21 mV, with
       the 3.2 um VGA load.
     - high
     - VGA load 2.5 um (C10). 61 mV there, schematic.
     - make crossed record
   * - X2
     - ss, 85 C, 1.71 V with low poly and MIM (ss_hot_rclow): the weak path's tail bottom device
       was 36.6 mV over VDSAT, and 44 mV at TRIM -8 with wider cascodes, against 50 mV.
     - medium
     - Low-VT cascodes with a two-square bias resistor (D2). 54 mV there, drawn core extracted.
     - make crossed record, row headroom
   * - X3
     - The path phase spread of the extracted core is 3.85 deg at ss_hot_rclow, 5.23 deg at
       ff_hot_rchigh and 4.75 deg at ff_hot_1v71_rchigh, against 3 deg.
     - medium
     - The neutralisation's phase advance follows the MIM corner and the quad source's lag follows the
       devices, so they part when the corners cross. Most of the fast-corner spread is at 2
       units, which no state uses. Open. The trim bench at those corners gives 4.30, 3.28 and
       3.72 deg of RMS phase error after trim, within 8 deg.
     - make crossed record, signoff/pending (crossed_corners)
   * - X4
     - Every other row of the block benches, the ports bench and the trim bench held at every
       crossing: QTRIM keeps at least 3 codes free, gain_avg is -1.00 dB at ff_hot_1v71
       (extracted core), headroom is 54 mV at ss_hot_rclow, both ports stay passive (3.97 ohm
       at least) and the RMS phase error after trim is 4.30 deg at worst.
     - none
     - None needed.
     - make crossed record

Review of the plan as changed for gain, accuracy and the drawn core
-------------------------------------------------------------------

The changed plan (this architecture) was read against the specification alone. D2, D3, D5, D6,
D7, D8 and D9 were checked in small simulations of the reviewer's own, on assumed sizes or
proxies where the plan gives none, D1 and D10 by reading, and D4 on a proxy netlist. Each was
then held against the design itself in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - The budget held the schematic at -1.5 dB at ff, 1.71 V and let extraction take 0.9 dB,
       which leaves -2.4 dB on the extracted core against -2 dB. Wire resistance is not
       extracted.
     - high
     - Budget now -1.0 dB on the schematic and -1.5 dB extracted. The design gives -0.54 dB on
       the schematic (trim bench) and -1.02 dB with the core extracted (make crossed at
       ff_hot_1v71). Wire resistance stays out of the simulated netlist, as the layout note
       says, with hand estimates of the drops in the drawn stripes.
     - rows gain_avg and gain_avg_ff_1v71 on the extracted core
   * - D2
     - At ss, 85 C, 1.71 V one bias resistor can't keep the tail mirror saturated from 30 uA
       (a 22.5 deg state at a TRIM end) to 160 uA (an axis state).
     - high
     - Confirmed on the design once the headroom bench walked TRIM -8, 0 and +7: 42.9 mV at
       ss_hot. A longer resistor failed the 160 uA end (35 mV), and wider cascodes slowed a path
       starting from no current until the function row failed at ss_hot. Low-VT cascodes with a
       two-square resistor give 63 mV at ss_hot, 76 to 100 mV at the other corners and 54 mV at
       worst over the crossed corners, drawn core extracted. A cascode bias from IREF was not
       taken, because it adds a bias line to the drawn core.
     - headroom bench at TRIM -8, 0 and +7, rows headroom and headroom_ff_1v71
   * - D3
     - The plan said the n-diffusion part of the VCM drop makes VCM rise at ff and not at ss.
       The kit's n-diffusion resistor moves only about 4% with the device corner, and the drop
       as a whole moves with the resistor corner and temperature.
     - medium
     - The claim is taken out of the plan. The headroom bench measures the window that matters
       at every corner and at ff, 1.71 V (56 to 75 mV with the present design, schematic).
     - headroom bench
   * - D4
     - The plan gave no CPU time, and a proxy netlist ran at 1.2 to 10 s per simulated ns.
     - high
     - The plan's budgets now hold the CI time. The design measures far less than the proxy:
       about 8 minutes for the 900 ns function deck at ss_hot, and the whole sign-off as the
       README's table gives.
     - timed CI run, README
   * - D5
     - A minimum-length PMOS holding VDD in power-down leaks about 30 nA per um at ff, 85 C.
     - medium
     - Already handled: the balun tail is 0.35 um long (A1). pd reads 1.33 uA at ff_hot.
     - pd bench, row pd_current
   * - D6
     - The mirror was sized for 40 uA, but TRIM takes the weak path to 30 uA.
     - low
     - As D2.
     - headroom bench at TRIM -8, 0 and +7
   * - D7
     - The QAF nodes span 0.32 to 0.50 V, not 0.36 to 0.44 V.
     - low
     - The plan now gives 0.37 to 0.47 V at the sign-off corners (balun_qaf bench) and about
       0.5 V at the crossings. The switches keep at least 1.2 V of drive.
     - balun_qaf bench, qaf_qtrim row qtrim_margin
   * - D8
     - Low poly with low MIM may leave only two QTRIM codes on the low side.
     - low
     - No change. The production search on the design picks 3 there and leaves 3 codes free at
       every corner and crossing.
     - row qtrim_margin, make crossed record
   * - D9
     - The 200 ohm shunt lowers the pin voltage by 1.4 to 1.8 dB against the source.
     - low
     - No change. The specification's gain row is taken against the RF_IN pin voltage, as its
       limit says. The ports bench prints S11 (-2.8 dB at tt), so the match is on record.
     - ports bench
   * - D10
     - No bench shows the start-up of the self-biased tail mirrors and the VCM replica.
     - low
     - The wake-up bench starts every gate line from its off rail in state 0 and in state 3 at
       TRIM -8 (30 uA on the weak path) at every corner, in CI and in make corners.
     - wakeup bench, row wakeup

Review of the plan with the register, the flow and the model
------------------------------------------------------------

The plan with ctrl_regs, the top cell frovec, the pattern, logic and flow benches and the model
was read against the specification alone, before the figures below were taken. R1 to R5 were
shown in the reviewer's own small runs (Icarus, Yosys with OpenSTA, ngspice with kit cells), R6
and R7 were worked by hand on the plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The logic bench was an Icarus bench, which can't run Verilog-A, and d_cosim loses events,
       so no bench put the logic around the model as the specification asks.
     - high
     - The logic bench drives the model in ngspice from the decoded bits of the cells walk and
       checks every state's step and gain and the direction of the trims (Logic note).
     - logic bench, row logic_bench
   * - R2
     - With only CLK declared, OpenSTA leaves 25 endpoints unconstrained and still prints a
       positive slack. The plan named no flow, constraints or slack rows.
     - high
     - The flow script declares CLK, LOAD and TLOAD, times RST_N for recovery and removal, and
       fails on any unconstrained endpoint (check_setup). The plan now has the flow.
     - flow bench, rows flow_violations, flow_setup_slack, flow_hold_slack
   * - R3
     - With CLK running in power-down the shadow and its clock draw 2.2 to 3.1 uA at ff_hot, which
       the 1 uA budget and the pd bench (clock stopped) left out.
     - medium
     - The pd bench has a third window with CLK at 50 MHz and the row takes the worst window:
       3.45 uA at ff_hot against 5 uA. The budget is 3.5 uA.
     - pd bench, row pd_current
   * - R4
     - A phase code set in the same cycle as its LOAD reaches the shadow one edge late, and LOAD
       held high loses the next write.
     - medium
     - The pins of frovec now state the one-cycle latency of PHASE and that LOAD and TLOAD are
       pulses. The logic bench's mixed operations move PHASE_IN right after the edge, so LOAD
       must take the shadow and not the pins.
     - logic bench, planted fault load_takes_pins
   * - R5
     - An RTL reset test whose RST_N starts at 0 by initialiser never fires the asynchronous
       reset, and the RTL stays X while the cells show 0.
     - low
     - Already handled. The reset test starts every input at X and drives RST_N low after time
       zero, on the RTL and on the cells.
     - logic bench, row logic_reset
   * - R6
     - CI was measured at 34.6 minutes on a loaded machine before pattern, model, logic and flow
       were added, against a 30-minute aim.
     - medium
     - The model bench takes about 1 CPU-minute a corner, the pattern bench about 5, the flow 2
       on two cores, the logic 3 s. CI measured again on an idle machine with every bench took
       23.6 minutes (README). Reusing trim codes across benches was not done, because benches share no
       results.
     - CI run, README bench times
   * - R7
     - Every model parameter was a single fitted value, so 1000 draws would repeat one part.
     - medium
     - The draw sizes come from 20 mismatch samples a corner of the model bench, each refitted,
       and move the parameters together as they moved in the samples (model record).
     - make model record

Findings while building the register, the flow and the model
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - IDAC_I + IDAC_Q is 6.5% low at ss_cold and 5.4% high at ff_hot against 160 uA: the
       bench's IREF mirror, the reference copy's drain voltage and triode bottom devices at
       ff_hot add up (Behavioural model note).
     - low
     - Not mended. It is a gain error of every path alike, and the gain rows hold with it. The
       sum is printed by the model bench, and the planted DAC fault is caught instead by the
       groups' ratio (E2).
     - model bench (dac_sum_error_pct, printed only)
   * - E2
     - A steered group drawn at the wrong width is absorbed: with the 4-unit group at half width
       the trimmed phase error is 5.57 deg at tt and the model agrees within 0.05 deg.
     - medium
     - Own row dac_units: each group's fitted current within 3% of its units times the mean
       unit current. 1.44% at worst on the clean design (ss_cold), 42.7% with the fault.
     - row dac_units, planted fault dac_group_half_width
   * - E3
     - Registers made a transient about 3.7 times slower, and a path that starts from no current
       needs 20 to 30 ns, so a short pattern read state 9 as state 8 at ss_hot.
     - medium
     - The pattern bench holds no reset, writes only states where both paths carry current and
       reads the first write from a 40 ns window (Logic note).
     - pattern bench, row pattern

Review of the built macro
-------------------------

With every row of the specification met, the built macro was read as a user of it would read
it: the netlists, the waveforms of the sign-off runs and short decks on the schematic with the
core extracted. M1 to M9 are the faults found there that no row catches. Each was repaired on
the schematic, and the figures below are from the ``signoff sim`` runs of that repair (before
and after, the other blocks as they stood) unless the sign-off run of this landing is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - With EN low the followers stayed on with their gates pulled to VDD by the VGA loads, and
       OUTP and OUTN floated to 1.64 to 1.88 V against 0.6 V active at ss_hot, so every burst
       started with a 1.1 V common-mode step. A next stage biasing its inputs at 0.75 V through
       10 kohm a side drew 113 uA at tt and 146.5 uA at ff_hot. The pd bench missed it, because
       the specified load has no common-mode path.
     - high
     - A PMOS header (240 um, L 0.2 um, gate ENB) in the followers' common drain opens in
       power-down, so both outputs are high-impedance. L 0.2 um because the 0.15 um device
       leaked 3.1 uA into outputs held at VSS. Buffer gain -1.27 dB at tt (was -1.10), most of
       it from the estimate of the follower p-well's junction, wake-up 0 to 1.6 ns later.
     - pd bench, row pd_current, with a second load case of 10 kohm from each output to
       0.75 V (3.45 uA at ff_hot, 52 pA from the 0.75 V source; the previous buffer reads
       146.5 uA on it)
   * - M2
     - VDD at 2.45 GHz reached the differential output at -16.7 dB (tt), -13.3 dB (ss_cold),
       -17.0 dB (ss_hot) and -20.3 dB (ff_hot), worst state. The tail put 0.15 V/V of ripple on
       its node, and the RF gate behind 40 ohm followed it by 0.09 V/V against 0.02 V/V for the
       AC-ground gate, so the pair saw a differential drive.
     - medium
     - A 200 pF NMOS capacitor (26 x 1000/1 um) holds the tail node at AC ground. Gain moved by
       0.01 dB and the tail keeps its headroom. Nominal -41.9, -38.2, -41.4 and -47.7 dB, worst
       of 10 samples -30.9 dB at ss_hot. What is left comes from the VGA loads through
       mismatch, so the margin over the samples is about 1 dB (Balun and QAF note).
     - own row supply_rejection (trim bench, at most -30 dB, every corner and sample), run
       beside gain_avg_ff_1v71
   * - M3
     - Read by the headroom bench extended to bias_dac on the previous netlist: the VCM leg's
       cascode at -73 mV (ss_cold) and -156 mV (ss_hot), the IBUF cascode at -2 mV and the VCM
       source at -5 mV (ss_hot), and the unit sources at -12 mV (ff_hot) and -19 mV (ff,
       1.71 V). The headroom row covered no bias_dac device.
     - medium
     - Unit and reference cascodes three times their sources' width, steering switches three
       times wider, VCM from one uncascoded leg, IBUF from its own mirror on 25 uA. The least
       bias_dac margin is 75 mV and the macro's 63.3 mV (ss_hot).
     - headroom bench over every current source of bias_dac, rows headroom and
       headroom_ff_1v71; tests/test_devices.py
   * - M4
     - The IREF transmission gate dropped 0.41 V at ss_cold, which left an external reference
       source 0.47 V.
     - medium
     - The switch stays above the diode and is low-VT, its PMOS half 64/1 um (1 um long for its
       leakage in power-down) and its NMOS half 4/0.15 um. Widening the regular-VT switch gave
       only 0.25 V, because it sits near threshold at ss_cold. The drop is 0.08 V and the pin
       sits at 0.79 to 0.92 V.
     - headroom bench prints the IREF pin voltage at every corner; pd bench; planted fault
       iref_switch_tied_on (53.3 uA)
   * - M5
     - The 200 ohm RF_IN shunt went straight to VSS, so a driver DC-coupled at 0.9 V sank
       4.5 mA.
     - medium
     - A 5 pF MIM in series with the shunt (160 MHz with the 200 ohm). The least real part of
       the port from 0.1 to 10 GHz falls from 4.1 to 2.6 ohm and stays positive.
     - ports bench prints the DC conductance of RF_IN (0 in the model); row rf_in_passive
   * - M6
     - Active power was 40.6 mW at tt, 1.8 V, 25 C, but 44.5 mW at tt, 1.89 V, 85 C.
     - medium
     - The VB copy runs at 25 uA (was 100 uA), VCM at 250 uA (was 600 uA) and held at VDD in
       power-down so its coupling caps need no recharge, the IBUF mirror on 25 uA, and an
       unselected trim unit is left open. 43.74 mW at tt, 1.89 V, 85 C, wake-up 73.1 ns at
       worst. A 200 uA VCM leg would save 0.1 mW more for 14 ns of wake-up and was not taken.
     - own row active_power_hot_high (function bench at tt, 1.89 V, 85 C), run with the
       wake-up bench
   * - M7
     - model_agreement compared two scalar RMS errors, and in a mismatch sample the block runs
       and the macro are separate draws (up to 2.04 deg apart at tt), so the model's mismatch
       behaviour was never checked part by part.
     - medium
     - The model bench also sweeps the 16 states on the block circuit the model was fitted
       from, the same instance and draw, at TRIM 0, QTRIM 8 and the model's trim codes. It
       prints the RMS over states 1 to 15 of the model's phase relative to state 0 minus the
       transistors' (worst frequency and code set) and the band of the differences: 0.09 deg
       nominal and 0.16 to 0.18 deg in two samples at tt (``signoff sim ... model --corner tt
       --samples 2 --seed 31``).
     - own row model_state_agreement (1.5 deg, three samples a corner); make model record,
       every sample
   * - M8
     - A change out of an axis state takes about 40 ns to settle, because the idle path's tail
       starts from no current, and the output common mode steps meanwhile (ss_hot). Users of a
       beamformer ask for the beam-switching time.
     - low
     - None to the circuit. The function bench prints the slowest of its 15 state changes, from
       the change of the pins to phase within 5 deg and gain within 0.5 dB of the state's last
       8 ns, and says when a change has not settled within the state.
     - function bench (settling_ns), datasheet; tests/test_posts.py
   * - M9
     - The output common mode spans 0.585 to 0.893 V over the corners and follows VDD, while
       the datasheet said about 0.75 V. The decoder pins were driven by ideal 100 ps sources in
       the function, wake-up, iip3 and AC benches.
     - low
     - The function bench prints the output common mode over the 16 states at every corner, and
       the datasheet gives the range. Every macro bench drives the control pins through the
       host's kit buffers on their own supply (benches/logic/host.spice).
     - function bench (output_cm_min_v, output_cm_max_v), datasheet; every macro bench
   * - M10
     - With CLK at 50 MHz in power-down the shadow flip-flops drew 5.73 uA at ff_hot on
       the kit cells' extracted layouts.
     - high
     - A clock gate passes the shadow's clock only for a new code, 1.43 uA.
     - row pd_current
   * - M11
     - Held in reset with CLK running and a nonzero PHASE code, the gate clocked the shadow:
       9.85 uA at ff_hot.
     - high
     - RST_N low also shuts the gate, 1.13 uA.
     - row pd_current, fourth window

Review of the plan for the repairs
----------------------------------

The plan for these repairs was read against the specification and the design of record alone,
and each fault below was worked from the recorded runs.
P1 and P2 concern the 5-bit mode and the drawn front end, which come later.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P3
     - A switch below the IREF diode breaks power-down: the diode's copies keep their sources on
       VSS, so either the pin sinks the full 50 uA or the balun tail turns on.
     - high
     - The switch stays above the diode and is widened (M4).
     - pd bench, planted fault iref_switch_tied_on; IREF pin voltage in the headroom bench
   * - P4
     - Taking about 2 mW from VCM, IBAL and IBUF removes the bias that bought the wake-up (50 uA
       each gave 161 ns at tt and 190 ns at ss_cold). The row needs only 0.5 mW.
     - high
     - About 0.7 mW was taken, the VB copy first, and each cut of VCM was run with the wake-up
       bench (Integration note): 300 uA pulled to VSS gave 109.8 ns at ss_hot, 250 uA held at
       VDD 73.1 ns. IBAL keeps its 200 uA.
     - own row active_power_hot_high with the wake-up bench
   * - P5
     - Giving the balun's AC-ground gate the RF gate's termination makes it follow the tail
       through Cgs, and gain_avg at ff, 1.71 V, 85 C lands at -1.4 to -2.1 dB.
     - high
     - Not taken. The tail node is held at AC ground instead (M2), and gain_avg_ff_1v71 moved
       from -1.00 to -1.00 dB with it.
     - supply_rejection and gain_avg_ff_1v71 in the same trim runs
   * - P6
     - The pd bench read only VDD's current, so an output held at VSS in power-down would pass
       while the next stage's 0.75 V source supplies 2 x 75 uA.
     - medium
     - The pd figure takes the worst of the VDD current and the 0.75 V source's current over
       both load cases. A scratch copy with the outputs held at VSS reads 148.6 uA at ff_hot.
     - pd bench, row pd_current

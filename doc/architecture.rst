frovec architecture
===================

frovec is a 4-bit active vector-modulator phase shifter for one element of a 2.4 GHz
beamforming receiver, built as a hard macro on SKY130. A PMOS active balun turns the
single-ended RF input into a differential current, a quadrature all-pass filter (QAF) splits
it into I and Q, and two Gilbert cells weight and sign I and Q and sum their currents into one
resistive load. A source-follower buffer drives the next stage. The phase is set by the split
of 16 unit currents between the I and Q tails, whose sum never changes, so the load's bias and
the output common mode stay put from state to state.

.. code-block:: text

             +-------+    +-----+  I+/I-   +------------------+   +--------+
  RF_IN ---->| balun |===>| QAF |=========>| vga: coupling,   |   |        |===> OUTP/OUTN
  (50 ohm)   | PMOS  |    |     |  Q+/Q-   | gilbert_core,    |==>| buffer |    1 kohm || 200 fF
             +-------+    +-----+=========>| shared load      |   +--------+
                ^ IBAL       ^ QT[3:0]     +------------------+       ^ IBUF
                |            |                ^ IDAC_I, IDAC_Q, VCM   |
  IREF ----> bias_dac (16 steered units, trim source and sink, IBAL, IBUF, VCM)
  PHASE, TRIM, QTRIM, EN, CLK, RST_N, LOAD, TLOAD ----> ctrl_regs (kit standard cells)
      ----> phase_decoder (kit standard cells) ----> ST, SI/SQ, TM, TDIR, QT, ENA/ENB

Blocks
------

================  ==========================  ===========================================================
block             file                        what it is
================  ==========================  ===========================================================
balun             cells/balun.spice           PMOS pair on a 10 mA tail, RF_IN AC-coupled onto one gate,
                                              the other gate AC-grounded, 80 ohm poly loads to VSS,
                                              200 pF NMOS capacitor holding the tail at AC ground,
                                              200 ohm poly shunt behind a 5 pF MIM at RF_IN
qaf               cells/qaf.spice             differential QAF, 2R trimmed by QT[3:0] from +38% to -33%,
                                              coils as L with series R for Q = 8 at 2.45 GHz,
                                              DC-coupled to the balun
gilbert_core      cells/gilbert_core.spice    I and Q Gilbert cells, low-VT quads driven rail to rail,
                                              1:32 self-biased cascode tail mirrors, cross bleed from
                                              the other path's tail line; drawn in
                                              layout/gilbert_core.tcl
vga               cells/vga.spice             gilbert_core, the shared poly load, MIM coupling from the
                                              QAF and poly bias resistors from VCM
bias_dac          cells/bias_dac.spice        low-VT IREF switch and diode, 16 PMOS cascode units of
                                              10 uA in groups 8, 4, 2, 1, 1, trim source and sink, IBAL,
                                              IBUF from its own mirror, VCM from one uncascoded leg
out_buffer        cells/out_buffer.spice      low-VT NMOS followers with body at source behind a PMOS
                                              header that opens in power-down, 2.5 mA cascode sinks
phase_decoder     rtl/phase_decoder.sv        combinational decode, synthesised to sky130_fd_sc_hd
frovec_core       cells/frovec_core.spice     the blocks above and the decoder, with wire loads
                                              between blocks
ctrl_regs         rtl/ctrl_regs.sv            PHASE shadow on CLK behind a clock gate that opens only
                                              for a new code out of reset, transfer on LOAD, TRIM
                                              and QTRIM on TLOAD, asynchronous reset from RST_N,
                                              synthesised to sky130_fd_sc_hd (16 flip-flops, the
                                              gate, 6 gates)
frovec            cells/frovec.spice          ctrl_regs in front of frovec_core, with wire loads
                                              between them
================  ==========================  ===========================================================

Changes against the first plan
------------------------------

The balun is a PMOS pair with its loads to VSS instead of an NMOS pair. The QAF is DC-coupled
to it, so every QAF node sits at 0.37 to 0.47 V at the sign-off corners (balun_qaf bench,
schematic) and at most about 0.5 V at the crossings, and the QTRIM switches are NMOS with at
least 1.2 V of gate drive at ss_cold and 1.71 V. With the QAF near 1.3 V, as the
first plan allowed, an NMOS switch has almost no drive there and a PMOS one must be over
1 mm wide. The VGA gates are therefore always AC-coupled and biased from VCM.

QTRIM is wider than the first plan's +30% to -25% of 2R, because high poly and MIM need more
than the top code of the narrower range gave. The tail mirrors' cascode units are low-VT, so
the bottom devices keep their VDS at the weak path's 30 uA (TRIM at its end) with a bias
resistor of only two squares, which in turn leaves the cascodes their VDS at 160 uA.

A pair driven on one gate puts only gm/2 of signal current into each side, so the balun and
QAF give about -5 dB from RF_IN to the VGA gates instead of the -1.5 dB of the first budget.

Each quad source carries a bleed, and each pair drain has a MIM capacitor to the opposite gate
that is larger than Cgd. Without them the path phase moved by 16.5 deg between 2 and 16 units
of tail current.

The balun's driven gate works as a source follower into the tail capacitance, which reads
as a negative resistance at RF_IN from about 1 to 7 GHz (-7.4 ohm at 2.45 GHz in the first
cut). A 200 ohm poly shunt to VSS keeps the real part of the port positive at every corner,
and a 5 pF MIM in series with it leaves RF_IN with no DC path. Gain is taken against the RF_IN pin voltage, so the shunt costs none of it. The balun's
coupling and AC-ground caps are 10 pF and its pair 1280 um, and the VGA coupling caps are
2.9 pF, which together gain about 1.7 dB over the first cut at ff, 1.71 V, 85 C.

The quad bleed comes from the other path. Each quad source sinks 2.5 times the other path's
DAC current through units on the other path's tail gate line, so a path's quad keeps its gm
when its own share is small, the strong path at 16 units carries no bleed, and the bleed summed
over both paths is the same in every state. The quads are 48 um low-VT devices, so the pair
under them keeps its VDS at ss_hot. Their own margin is about VT - I R of the load, least with
fast devices and high poly, and that sets the VGA load at 2.5 um length.

A path with no tail current (Q in states 0 and 8, I in states 4 and 12) takes the polarity of
the other path. Its pair's Cgd and the neutralising caps couple a little of its gate signal
into its drains, and with this rule state k + 8 is the exact negative of state k, so the
coupled part can't leave an error that the trims don't see.

QTRIM scales 2R from +38% to -33% of its 53 ohm nominal, so the production trim at 1.8 V and
25 C picks about 3 with low poly and MIM, 7 with nominal and 11 or 12 with high, and at least
three codes stay free on each side at every corner and crossing.

VCM comes from a replica of the input pair at 250 uA on a drop that is two fifths
n-diffusion, fed by one uncascoded PMOS leg, and is held at VDD in power-down. The window VCM must hit is narrow at ss, 85 C, 1.71 V, where the pairs need their
VDS, and at the low-current ends of the tail mirrors, where the self-biased cascode needs its
drop. The headroom bench therefore walks all 16 states at TRIM -8, 0 and +7 (the weak path at
30 to 40 uA) at every corner and at ff, 1.71 V.

gilbert_core is drawn (layout/gilbert_core.tcl) and every macro bench simulates its
extraction, capacitance only, with parallel fingers merged. The other blocks stay schematics
with estimated wire loads.

All benches, transient ones included, run the decoder as synthesised kit cells on VDD. In
ngspice 45 the d_cosim view of the RTL loses output events, so it can't stand in the decoder
yet. The power-down bench then also counts the decoder's leakage.

The split for the 22.5 deg states is 4 units (A_SPLIT in the RTL). With the 160 um input
pairs the weak to strong gain ratio at typical is 0.31 for 3 units and 0.42 for 4, against
tan(22.5 deg) = 0.41.

The VGA input pairs are 160 um wide, twice the first cut, because at a fixed load drop the
VGA gain is gm/ID times that drop. VCM reaches the gates through 2 kohm, and IBAL and IBUF are
200 uA. With 50 uA each and VCM pulled to VSS in power-down, VCM took over 200 ns to recharge
the coupling caps. VCM now rests at VDD in power-down, which lets its leg carry 250 uA.

Repairs of the built macro
--------------------------

A review of the built macro found faults that no row of the specification catches (Design
review, section Review of the built macro). They were repaired on the schematic before more
blocks are drawn:

* The buffer's followers share a drain net behind a PMOS header (240 um, L 0.2 um) that ENB
  turns off, so OUTP and OUTN are high-impedance in power-down. A next stage that biases its
  inputs draws no current from them, and the pd bench holds that with a second load case.
* The balun's tail node is held at AC ground by a 200 pF NMOS capacitor. Supply ripple on the
  tail's drain junction no longer turns into a differential gate drive through the unequal
  gate terminations. Equal terminations were not used, because they cost gain at ff, 1.71 V.
* bias_dac gives every current source room at every corner: the unit cascodes are three times
  their sources' width, the steering switches are wider, IBUF has its own mirror and VCM its own
  uncascoded leg. The IREF switch is a low-VT transmission gate above the diode.
* The VB copy runs at 25 uA, VCM at 250 uA, the IBUF mirror on 25 uA, and an unselected trim
  unit is left open, which takes about 0.7 mW from the bias legs at 1.89 V.
* Every macro bench drives the control pins through the host's kit buffers, the function bench
  prints the slowest state-change settling and the output common mode, and the model bench
  holds the model state by state against the instance it was fitted from.

Pins of frovec_core
-------------------

===============  =========  ===============================================================
pin              direction  description
===============  =========  ===============================================================
RF_IN            input      single-ended RF input, AC-coupled and biased inside, 50 ohm source
OUTP, OUTN       output     differential output, DC level set by the buffer, high-impedance
                            in power-down
IREF             input      50 uA into an NMOS diode through a series switch; benches source
                            it from VDD through a PMOS mirror
PHASE[3:0]       input      phase state k, nominal phase 22.5 k deg, output leads as k rises
TRIM[3:0]        input      I/Q amplitude trim t, two's complement, -8 to +7
QTRIM[3:0]       input      QAF trim q, 0 to 15, mid-scale 8, a higher q raises Q - I phase
EN               input      1 active, 0 power-down
VDD, VSS         supply     1.71 to 1.89 V
===============  =========  ===============================================================

Pins of frovec
--------------

frovec has the pins of frovec_core, with PHASE, TRIM and QTRIM taken through ctrl_regs, and
four more. The host changes the code pins 2 ns after a rising CLK edge and raises LOAD or
TLOAD at a falling edge, as a pulse that returns low before the next write. PHASE reaches the
shadow only at a rising CLK edge, so a phase code must be on the pins at the rising edge before
the falling edge where LOAD rises; it may already carry the next code when LOAD rises. TRIM
and QTRIM have no shadow and must hold until TLOAD has risen, because TLOAD takes them from
the pins. The clock may run in power-down.

===============  =========  ===============================================================
pin              direction  description
===============  =========  ===============================================================
CLK              input      50 MHz, PHASE is sampled into the shadow on every rising edge
                            (edges that would not change the shadow, and every edge while
                            RST_N is low, are gated off)
LOAD             input      a rising edge moves the shadow to the decoder
TLOAD            input      a rising edge takes TRIM and QTRIM into the decoder
RST_N            input      0 resets asynchronously to state 0, TRIM 0 and QTRIM 8, and holds
                            the macro powered down
EN               input      as on frovec_core, passed around the registers and forced low by
                            RST_N
===============  =========  ===============================================================

Decoder outputs
---------------

==========  ==============================================================================
signal      meaning
==========  ==============================================================================
ST[4:0]     steer the unit groups of 8, 4, 2, 1 and 1 units, 1 to the Q tail, 0 to the I tail
SI, SIB     I quad polarity, SI = 1 puts the output in phase with the I gate voltage
SQ, SQB     Q quad polarity; a path with no tail current takes the other path's polarity
TM[3:0]     trim magnitude |t| in steps of 1.25 uA, zero in states 0, 4, 8 and 12
TDIR        1 moves the trim current from the Q mirror input to the I mirror input (t > 0)
QT[3:0]     QTRIM passed through
ENA, ENB    enable and its complement
==========  ==============================================================================

The phase table is that of the first plan, with n_Q units of 16 on the Q tail:
0, a, 8, 16-a, 16, 16-a, 8, a, 0, a, 8, 16-a, 16, 16-a, 8, a for k = 0 to 15, SI negative
for k = 5 to 12, and SQ negative for k = 8 to 15. The idle path follows the other path's
polarity (Q in states 0 and 8, I in states 4 and 12).

Bias distribution
-----------------

bias_dac takes IREF through a series switch into its NMOS diode and distributes currents, not
voltages. It sinks 200 uA from the balun's PMOS diode (IBAL), sources 200 uA into the buffer's
NMOS diode (IBUF) from a mirror of its own, sources IDAC_I + IDAC_Q = 160 uA into the tail
mirror inputs, and makes VCM from a replica of the VGA input pair at 250 uA. The trim adds
|t| x 1.25 uA to one mirror input and an NMOS sink takes the same current from the other. ENA
low opens the IREF switch, pulls every PMOS gate line to VDD and every NMOS gate line to VSS,
holds VCM at VDD with its replica opened, pulls the balun's gate bias to VSS and opens the
buffer's header.

The drawn core
--------------

gilbert_core is drawn and its extracted netlist replaces the schematic in every macro bench, so
phase_error, gain_spread and gain_avg are held to that result at every corner and sample. The
extraction used in simulation is capacitance only with parallel fingers merged (make pex), and
sign-off accepts it as the cell's extracted netlist because it matches the schematic and keeps
all of Magic's capacitance. signoff/gilbert_core.toml holds the drawn core on its own: DRC in
Magic and KLayout, LVS, and its path phase spread on the extraction.

Control register
----------------

ctrl_regs holds PHASE, TRIM and QTRIM. EN passes around it to frovec_core through one AND
gate with RST_N, so the wake-up time is measured from the EN pin and no clock edge adds to
it. LOAD and TLOAD clock their registers directly rather than through enable muxes, because
every kit flip-flop and mux costs transient time. The power-down bench counts ctrl_regs as
kit cells on VDD, held in reset, after a write with EN low, and in reset again with CLK
running and a code on the PHASE pins. The pattern bench writes
seven codes into frovec through LOAD and TLOAD at every corner and reads them back from the
phase steps, trim moves and gains they set. The function, trim and wake-up benches stay on
frovec_core, where the register would only add run time. doc/notes/logic.rst has the
details.

The logic (ctrl_regs and the decoder, wrapped in rtl/frovec_logic.sv) goes through the kit's
stock OpenROAD flow on sky130_fd_sc_hd by one script (tools/flow/run_flow.py) with the slow and
fast corners and a 5% derate. The SDC declares CLK, LOAD and TLOAD as 50 MHz clocks, LOAD
rising at the falling CLK edge, and the bench fails on any unconstrained endpoint. The flow
rows hold the router's violations and the worst setup and hold slack of both corners
(doc/notes/flow.rst). The macro's benches simulate the synthesised netlist as kit cells, not
the routed one, and the pd bench takes those cells from their extracted layouts, so their
junctions and wiring draw their share of the clock current.

Model
-----

models/frovec.va (frovec_model) holds the signal path from RF_IN to the buffer outputs as
equations, continuous time, compiled with OpenVAF and loaded into ngspice as OSDI. Its inputs are
the decoder outputs (ST, SI/SIB, SQ/SQB, TM, TDIR, QT, ENA), so the logic bench and the model
bench can drive it from the decoder. It has the DAC's unit and trim currents, the balun's
transconductance and input shunt, the QAF as drawn with its switched 2R branches and QTRIM, the
VGA's transconductance and quad-source lag in the tail share, the idle path's leak, the shared
load and the buffer's gain and pole, with tanh limiting for linearity. The model bench fits these
from block runs at the corner in the same session and runs the model and the transistor macro at
the same codes (TRIM 0 with QTRIM 8, and the codes the trim finds), and model_agreement holds
the difference of the two RMS phase errors. The same bench prints the fitted current of each
steered DAC group against its units times the mean unit current, an own row (dac_units, 3%) that
the trim and the refit can't absorb, and the DAC sum IDAC_I + IDAC_Q against 160 uA, which is
printed only, because the clean design misses 2% at ss_cold (Behavioural model note).
`make model` carries the records too long for CI (1000 mismatch draws a corner, linearity).

Budgets
-------

======================  =====================  =============================================
item                    budget                 note
======================  =====================  =============================================
active power, typical   42 mW (spec 44 mW)     balun 10 mA, VGA 5.1 mA and the cross bleed,
                        and 44 mW at 1.89 V,   buffer 5 mA, bias legs about 1.0 mA
                        85 C (own row)
power-down current      3.5 uA (spec 5 uA)     IREF path open, leakage of the whole macro
                                               (0.65 uA at ff_hot), and the shadow's clock
                                               gate at 50 MHz when the host leaves CLK
                                               running, in reset or not (0.8 uA more, pd
                                               bench)
average gain            at least -1.0 dB on    balun and QAF about -4.5 dB, VGA about
                        the schematic and      +10 dB on an axis state, law loss, buffer
                        -1.5 dB on the         -1.2 dB. Extraction of the core takes about
                        extracted core, every  0.9 dB, capacitance only; the series
                        corner and ff 1.71 V   resistance of its wiring is not extracted
                        (spec -2 dB)
gain spread             1.0 dB (spec 2.0 dB)
RMS phase error         5 deg (spec 8 deg)     QAF after QTRIM, drift, DAC steps, path phase
wake-up                 100 ns (spec 150 ns)   slewing gate lines in series
CI time, 8 cores        30 minutes             the 45 trim runs (up to about 3 minutes
                                               each), function, wake-up, pattern, iip3 and pd
                                               (up to about 10 minutes each) set it; 25.7
                                               minutes in the CI run the README names, 40.1
                                               and 45.8 in the two of the landing before;
                                               longer sweeps are make targets with committed
                                               records
======================  =====================  =============================================

Benches
-------

==============  ======================================================  =====================
bench           what it runs                                            rows
==============  ======================================================  =====================
function        transient, 16 states of 50 ns at 2.45 GHz, decoder      function_typ,
                as kit cells; also prints the slowest state-change      function, active_power,
                settling and the output common mode                     own row
                                                                        active_power_hot_high
trim            one ngspice session: untrimmed sweep, QTRIM and TRIM    phase_error,
                search at 1.8 V and 25 C, sweep at the corner           phase_error_pretrim,
                                                                        gain_spread, gain_avg,
                                                                        gain_avg_ff_1v71, own
                                                                        row supply_rejection
wakeup          transient, EN rising in state 0 and in state 3 at       wakeup
                TRIM -8
pd              transient on frovec, register and decoder on the kit    pd_current
                cells' extracted layouts, held in reset, then state 3
                at TRIM +7 written with EN low, clock stopped and then
                running at 50 MHz, then held in reset again with the
                clock running and state 3 on the pins, IREF from VDD,
                run once with the specified load and once with 10 kohm
                from each output to 0.75 V; the worst window of the
                VDD current and the 0.75 V source's current
pattern         transient on frovec, seven writes through LOAD and      own row pattern
                TLOAD read back from 20 ns windows at 2.45 GHz
logic           Icarus, every code through ctrl_regs and the decoder    logic_bench,
                on the RTL and the cells, the reset test, and the       logic_reset
                model in ngspice driven by the decoded bits of every
                state
model           block runs, fit, the model and the transistor macro's   model_agreement,
                AC sweep at the same codes, and the model against the   own rows dac_units and
                fitted blocks state by state                            model_state_agreement
flow            stock OpenROAD flow of the logic, slow and fast         flow_violations,
                corners                                                 flow_setup_slack,
                                                                        flow_hold_slack
iip3            transient, two tones 10 MHz apart                       iip3
headroom        operating point in every state, devices found by their  own rows headroom
                nets so the extracted core is judged too; every         and headroom_ff_1v71
                current source of bias_dac; prints the IREF pin
                voltage
ports           AC of the RF_IN and output impedances, 0.1 to 10 GHz,   rf_in_passive,
                and the DC conductance of RF_IN                         output_passive
block benches   qaf_qtrim, balun_qaf, gilbert_phase, out_buffer, each   own rows
                with its real neighbours from cells/
==============  ======================================================  =====================

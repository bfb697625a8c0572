Control register and logic benches
==================================

ctrl_regs (rtl/ctrl_regs.sv) sits between the pins of frovec and the phase decoder. PHASE_IN
is sampled into a shadow register on every rising CLK edge, and a rising LOAD edge copies the
shadow to the decoder. TLOAD takes TRIM_IN and QTRIM_IN straight from the pins. RST_N clears
the state and TRIM, sets QTRIM to 8 and holds EN low, and EN_IN reaches the decoder through one
AND gate, so no clock edge adds to the wake-up time.

The host changes the pins 2 ns after a rising CLK edge and raises LOAD or TLOAD at a falling
edge, so the shadow has half a period to settle on either side of the strobe. PHASE_IN may
already carry the next code when LOAD rises, but TRIM_IN and QTRIM_IN must hold until TLOAD has
risen, because they have no shadow. LOAD and TLOAD clock their registers directly, with no
enable mux.

The shadow's clock passes through the kit's clock gate (dlclkp_1), which lets an edge through
only while RST_N is high and PHASE_IN differs from the shadow. A held-back edge would have written
the value the shadow already holds, or one that reset would have cleared, so the register behaves
exactly as if every edge reached it. With the pins static, as in power-down, or with RST_N low,
the shadow's flip-flops see no clock, and only the gate's own clock inverters switch. A write in
power-down still lands, because a new code on PHASE_IN opens the gate for the next edge. The
register is 16 flip-flops, the gate, four xor2 and an o41a for the comparison with RST_N, and the
EN gate (15 dfrtp_1, one dfstp_1 for QTRIM[3], dlclkp_1, and2_0, 472 um2 in Yosys' count with the
typical Liberty).

We check it three ways:

* The logic bench (frovec/bench_logic.py) walks every PHASE, TRIM and QTRIM code through
  the register and the decoder in Icarus, on the RTL and on the synthesised cells, and
  compares every output with the tables of the architecture (sections Decoder outputs and the
  phase table). Each operation is sampled before its strobe, after it and, where it resets,
  during the reset. It also writes the decoded bits of each code to decoded_states.csv in
  its run folder, and drives the Verilog-A model from them in ngspice (below).
* The reset test, in the same bench, resets from power-up with every input unknown and then
  clocks with the data still unknown. Every output bit must be 0 or 1.
* The pattern bench (benches/frovec_pattern.sp) writes seven codes into frovec through LOAD
  and TLOAD at every corner and reads them back from the output's phase and gain.

Model on the decoded bits
-------------------------

Icarus can't run Verilog-A, so the model check runs in ngspice after the walk on the cells.
The bench compiles models/frovec.va with OpenVAF into its run folder and loads 20 instances of
frovec_model into one session. Each has its own 50 ohm from one AC source and the macro's load
(1 kohm in parallel with 200 fF), and its code pins sit at 0 or 1.8 V as the cells' row of
decoded_states.csv sets them, so a slip in the synthesised decoder reaches the model. The
model's parameters are its defaults, the model bench's fit at tt on the extracted core. One AC
point at 2.45 GHz gives the gain V(OUTP, OUTN) / V(RF_IN) of every instance.

=====================  ==================  ===================================================
instances              codes               check
=====================  ==================  ===================================================
states 0 to 15         TRIM 0, QTRIM 8     step from state k-1 to k (15 to 0 included) within
                                           22.5 +/- 11.25 deg, gain within 3 dB of the mean
state 2                TRIM +7 and -8      phase moves against TRIM 0 of opposite sign
state 2                QTRIM 15 and 0      phase moves against QTRIM 8 of opposite sign
=====================  ==================  ===================================================

Each state that misses, and each pair that doesn't move apart, adds one to the bench's
failures and prints a line. A move under 0.01 deg counts as none, because two instances at the
same codes can differ by rounding. A case with no row in the table is a failure too. A missing
openvaf, a failed compile or an ngspice error stops the bench with no figure.

The table holds the codes the register reports, so the model check sees the decoder and the
model, and a register that loads the wrong code is left to the walk.

Design failures met while building them follow, each with its cause and fix.

Flip-flops triple the cost of a transient
-----------------------------------------

A 40 ns copy of the pattern deck at tt took 16.8 s of CPU with frovec_core alone and 61.7 s
with the register and the host drivers in front of it, with about the same number of time
points (2010 and 2035) and Newton iterations. Matrix load time went from 11.1 to 36.1 s. With
the clock stopped the copy still took 47.4 s, so most of the cost is the 460 or so transistors
of the idle flip-flops, and the host's kit buffers cost nothing over plain resistors (62.5 s).
The pattern bench therefore holds no reset, whose power-down and wake-up would double its
length, and reads each write from a 20 ns window. The power-down bench holds the reset
instead, and was cut from 400 to 260 ns.

A tail that carried no current starts slowly
--------------------------------------------

The first pattern went from state 0 to state 9 and read state 9 at 179.8 deg against state 0
at ss_hot and at 179.5 deg at ff_hot, where 202.5 deg was written. Probing the copy at tt showed
that the register and the decoder had switched at once (PHASE 1001, ST 01000, SI and SQ low),
but the Q mirror input IDAC_Q, idle in state 0, rose from 0.18 V at only about 25 mV/ns on the
40 uA of the weak share. It had reached 0.60 V 19 ns after LOAD, against about 0.8 V when the
tail carries its share, and the output had not yet moved. A state change that hands the weak share to an idle path therefore takes
more than 20 ns to show, where every other change settled within about 15 ns. The specification
has no row on switching time, and the function bench's 50 ns states hide it. The pattern now
moves only between states in which both paths carry current, and its first window, which
follows the operating point in whatever state the registers came up, is 40 ns long.

Untrimmed states too far off to be read back
--------------------------------------------

The pattern first judged each state against state 0 in the window of +/-11.25 deg. State 10
then read -10.7 deg at ss_hot, and the function bench shows states 3, 4, 11 and 12 at -14.6 deg
at ss_hot and states 5 and 13 at +10.6 deg at ff_hot before trim, so such a state can't be read
back untrimmed. Each state is now judged by its step from the last one, as the function row
judges steps, over states 6, 9 and 10. They set every PHASE bit both ways, and their steps were
within 6.2 deg of nominal at every corner.

QTRIM hardly moves state 6
--------------------------

In state 6 at ss_hot QTRIM 15 moved the phase by -0.72 deg and QTRIM 0 by +0.51 deg, against at
least 1 deg for a read-back. QTRIM changes the I to Q amplitude ratio as well as their phase
difference, and in that quadrant the two effects nearly cancel. In state 10 they add, and the
moves are 2.2 to 6.9 deg at every corner, so the trims are read there.

Stimulus out of step with the clock
-----------------------------------

Two slips in the deck's own timing were caught by the post script, which reads the pins back at
each strobe and the clock edge before it and compares them with its table. The first deck put
each code on the pins 8 ns ahead of its strobe, after the clock edge that was to capture it, so
LOAD moved the previous code. The next one put TRIM_IN and QTRIM_IN on the pins 28 ns ahead, so
TLOAD took the following write's codes. PHASE_IN now moves 28 ns ahead of LOAD and the trims 8 ns
ahead of TLOAD.

A comparison in ngspice's control language
-------------------------------------------

The power-down deck first checked the loaded state with ``let written = (phase_q0 > 0.9) & ...``.
In a ``.control`` block ``>`` is an output redirect, so ngspice stopped with "ambiguous output
redirect" and the deck printed no figure. It uses ``gt``, ``lt`` and ``and`` now.

The shadow's clock in power-down
--------------------------------

The pd bench first simulated the register and the decoder from the kit's plain cell netlists,
whose devices carry no junction areas and no layout capacitance, and read 2.77 uA at ff_hot with
CLK at 50 MHz. Run on the kit cells' extracted layouts, it read 5.73 uA against 5 uA, with
0.65 uA once the clock stopped. The cause was the four shadow flip-flops, which took every CLK
edge whatever EN was. Their internal clock nodes switch about 13 fF each per cycle, 5.1 uA
in all at 1.89 V and 50 MHz. The fix is the clock gate described above, which holds the shadow's
clock while the shadow already holds PHASE_IN. The same run then read 1.43 uA. A gate on EN
alone was not taken, because a LOAD in power-down would then copy a stale shadow.

Reset with the clock running
----------------------------

That gate opened whenever PHASE_IN differed from the shadow. Reset holds the shadow at 0, so
with RST_N low, CLK running and any other code on the PHASE pins, it passed every CLK edge to
four flip-flops that reset held. The pd bench held reset only with the clock stopped, and its
clocked window followed a write, so no window opened the gate. A fourth window, held in reset
with CLK at 50 MHz and state 3 on the pins, read 9.85 uA at ff_hot against 5 uA. The fix keeps
the gate shut while RST_N is low (synthesis maps the comparison and RST_N to four xor2 and an
o41a), and the window then read 1.13 uA, at the first attempt.

Results
-------

From ``signoff sim`` of a copy of the configuration with these benches, schematic blocks with
the drawn core extracted (capacitance only). The steps are the error against nominal, the
moves are against state 10 at TRIM 0 and QTRIM 8, and every corner read back 6 of 6 writes.

=======  ==========  ===========  ========  ========  =========  ========  ==========
corner   step 6 to   step 9 to    TRIM +7   TRIM -8   QTRIM 15   QTRIM 0   CPU time
         9 (deg)     10 (deg)     (deg)     (deg)     (deg)      (deg)     (s)
=======  ==========  ===========  ========  ========  =========  ========  ==========
tt       -2.6        -0.4         -4.77     +5.49     +2.67      -5.38     300
ss_cold  -0.3        -3.0         -4.11     +4.76     +3.15      -6.25     297
ss_hot   +1.8        -6.2         -3.33     +3.94     +3.60      -6.85     304
ff_hot   -4.6        +1.8         -5.50     +6.30     +2.23      -4.54     300
=======  ==========  ===========  ========  ========  =========  ========  ==========

The power-down bench runs the register and the decoder on the kit cells' extracted layouts
(layout/kit_cells_pex.tcl, junction areas and capacitance only). At ff_hot it gave 0.35 uA held
in reset, 0.66 uA with state 3, TRIM +7 and QTRIM 8 written and EN low, 1.43 uA with CLK at
50 MHz, and 1.13 uA held in reset again with CLK at 50 MHz and state 3 on the PHASE pins
(``signoff sim signoff/frovec.toml pd --corner ff_hot``, schematic blocks with the core
extracted, 542 s of wall time). The row takes the worst of the four windows. The benches
simulate the synthesised cells, not the routed netlist. In the routed logic the CLK port drives
only the gate's clock pin, and the flow's clock buffers sit behind the gate, where they hold
still in power-down; their leakage is not simulated.

The logic bench (``signoff sim signoff/frovec.toml logic --out build/logic_model/run -j 1``)
found no failed check of 233128 in the walk (116564 on the RTL and as many on the cells), no
unknown output bit after reset, and no model check missed. It took 4.8 s of wall time, of
which the OpenVAF compile took 1.1 to 1.8 s and the AC run 0.02 s. The model figures below
come from that run, on the model driven by the cells' decoded bits.

=====  ==========  =========  =====  ==========  =========
state  step (deg)  gain (dB)  state  step (deg)  gain (dB)
=====  ==========  =========  =====  ==========  =========
0      +22.51      3.23       4      +24.79      3.62
1      +21.50      2.47       5      +23.28      2.56
2      +22.36      1.89       6      +20.59      2.41
3      +24.22      2.06       7      +20.75      2.75
=====  ==========  =========  =====  ==========  =========

States 8 to 15 repeat states 0 to 7, because only the quads change sign. The mean gain is
2.62 dB. In state 2, TRIM +7 moves the phase by -4.76 deg and TRIM -8 by +5.54 deg, QTRIM 15 by
+3.23 deg and QTRIM 0 by -6.80 deg.

With the planted fault load_takes_pins applied to a copy of the tree and ``make decoder`` run
there, the same command gave 86260 failed checks, all of them in the walk (43130 on each view).
A copy whose decoder drove SI high in state 5 gave 1040 failed checks on each view and two
model misses, state 5 stepping by -24.79 deg and state 6 by +68.66 deg.

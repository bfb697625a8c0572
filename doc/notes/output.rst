Output buffer and phase decoder
===============================

Output buffer
-------------

The buffer (cells/out_buffer.spice) is a pair of NMOS source followers from the VGA load, each with
a 2.5 mA cascode sink mirrored 1:12.5 from a reference diode fed by IBUF. The followers are low-VT
devices (W 300 um, L 0.25 um) with the body tied to the source, so the layout must put each one in
its own p-well over deep n-well, and the deep n-well is tied to VDD. We use low VT because the VGA
output sits about 0.5 V below VDD at ss_hot, and a regular-VT follower would leave too little room
for a cascode sink under it.

Both followers take their drain current from one node, DRAIN, through a PMOS header (XMHEAD,
W 240 um, L 0.2 um) whose gate is ENB. The header conducts only while EN is high and opens the
followers in power-down (see Power-down below). It drops about 0.1 V at 4.8 mA, and the
followers keep at least 0.8 V of VDS over VDSAT beneath it. DRAIN carries only the common-mode
current of the pair, so the header costs 0.01 dB of differential gain at tt.

The cascode gate is the IBUF pin itself. A kit poly resistor (res_high_po, about 2.2 kohm at tt)
drops the diode gate NG below it by IBUF x R, and a reference cascode of the same current density
as the sink cascodes gives the reference diode the same VDS as the sink devices. The bottom devices
then sit near 0.28 V at tt, about 0.15 V above their VDSAT. ENB pulls NG and the cascode gate to
VSS and turns the header off. ENA is not used.

The schematic carries the junction of each follower's p-well to the deep n-well as an estimated
130 fF from the output to VDD (about 400 um2 and 90 um of perimeter at 1.1 V of reverse bias). It
is a plain capacitor, because the kit's diode model for this junction gives a false DC current in
ngspice (see Design failures below). By the model's saturation current the junction leaks a few
pA at 85 C, which we leave out.

Headroom
--------

The VGA load drop comes straight out of the sink cascode's margin, so the buffer sets how large the
VGA load can be. Three changes made room for a 19% larger VGA load (Integration of the macro,
section Gain at ff and 1.71 V):

* The cascodes are 100 um instead of 50 um. At 2.5 mA the 50 um device ran at a VDSAT of 0.22 V at
  ss_hot, and the wider one runs at 0.16 V.
* The resistor is 2.2 kohm instead of 3.1 kohm, so the bottom devices give up the excess VDS that
  the resistor's corner spread left them at ss_cold (0.23 V of margin).
* The followers are 0.25 um long instead of 0.35 um. That lowers their VGS a little, raises gm
  from 26 to 31 mS at ss_hot and cuts their input capacitance, for 0.2 dB more buffer gain.

The resistor still tracks the kit's poly corners rather than VDSAT, so the sink margin is least at
ss_hot with low poly (68 mV) and the cascode margin is least at ff, 1.71 V, 85 C with high poly
(63 mV), both crossed corners (out_buffer bench, schematic, before the header and the p-well
estimate were added). A bias that tracks VDSAT would give both back, and needs a second reference
current.

Power-down
----------

With EN low the VGA carries no current, so its loads pull both follower gates to VDD. Without the
header the followers then drive the outputs to about VDD - VT (1.88 V at ff_hot with the
differential load alone, pd bench on the previous design), into anything that holds them lower. A
next stage that biases its inputs at 0.75 V through 10 kohm per side drew 143 uA from its bias
source at ff_hot (DC sweep of a short deck of ours on frovec_core in power-down, schematic with the
core extracted), and every burst started with a common-mode step of about 1.1 V at the outputs.

The header takes the followers' drain away in power-down, so the outputs are high-impedance. We
checked each junction and channel at the output for any pin voltage from VSS to VDD:

=================================  ===================================================================
path                               state with EN low
=================================  ===================================================================
follower channel                   The gate is at VDD, so the channel conducts when the output is
                                   low, but only into DRAIN, which has no other path.
follower drain to its p-well       Forward only when the output is more than a diode drop above
                                   DRAIN, and then it only charges DRAIN.
p-well to deep n-well              Reversed while the output is below VDD.
deep n-well to substrate           VDD to VSS, always reversed.
header channel                     Gate at VDD (ENB), so VGS is 0 and only leakage flows.
header drain to its n-well         Reversed while DRAIN is below VDD, which an output between VSS
                                   and VDD cannot change.
sinks                              Two NMOS in series with both gates at VSS, drain junction to the
                                   substrate reversed while the output is above VSS.
=================================  ===================================================================

The allowed voltage on OUTP and OUTN in power-down is therefore VSS to VDD. A diode drop above VDD
the p-well junction conducts into VDD, and a diode drop below VSS the sink drains conduct from the
substrate. Between the two, the same short deck at ff_hot swept the next stage's bias from 0 to
1.9 V and found at most 3 nA in that source, with VDD at 1.33 uA throughout, as with the outputs left
alone.

The pd bench (benches/pd.sp) runs its transient twice. The first pass has only the specified
load across the outputs. The second adds 10 kohm from each output to a 0.75 V source (vnext),
which stands for the next stage's input bias. The row takes the worst of the VDD current and the
magnitude of vnext's current over both passes and all four windows, so an output driven to any
level in power-down, VSS included, shows up in the figure. Each pass prints its own line with
every window.

=======================================  ===========  ===========  ===========  ===========
pd bench, schematic blocks, core and     tt           tt           ff_hot       ff_hot
kit cells extracted                      VDD (uA)     vnext (pA)   VDD (uA)     vnext (pA)
=======================================  ===========  ===========  ===========  ===========
held in reset, differential load         0.003        1.2          0.347        0.05
written, EN low, differential load       0.016        1.2          0.656        0.05
CLK at 50 MHz, differential load         0.720        1.2          1.432        0.05
reset, CLK at 50 MHz, differential load  0.721        1.2          1.126        0.05
held in reset, 10 kohm to 0.75 V         0.003        13.1         0.347        51.9
written, EN low, 10 kohm to 0.75 V       0.016        12.0         0.656        55.4
CLK at 50 MHz, 10 kohm to 0.75 V         0.720        15.5         1.432        52.8
reset, CLK at 50 MHz, 10 kohm to 0.75 V  0.721        15.4         1.126        52.8
=======================================  ===========  ===========  ===========  ===========

The runs were ``signoff sim signoff/frovec.toml pd --corner ff_hot`` and ``--corner tt``. In the
first pass vnext's current is only what flows through the two 1 Tohm resistors.

With only the differential load the outputs float to where the header and sink leakages
balance, 0.13 V at tt and 0.77 V at ff_hot. With the 0.75 V bias they sit at 0.75 V. With the
buffer of the previous design the bench, then on the kit's plain cell netlists, read 146.5 uA at
ff_hot, 143 uA of it through vnext with the outputs at 1.47 V.

Wake-up
-------

EN high turns the header on through ENB, which the decoder drives from a clkinv_1 whose main
load is now the header's gate (about 0.5 pF by hand). ENB reaches 10% of VDD 3.8 ns after EN
crosses half-way at tt (5.6 ns at ss_hot), against 0.3 ns before, and DRAIN is within 5% of VDD
after 2.1 ns at tt and 2.8 ns at ss_hot (a short transient deck of ours on frovec_core, schematic
with the core extracted). ENB also releases the bias pull-downs and turns on the IREF switch's
PMOS half. Its half-way crossing comes 1.1 ns later than before at tt (the same deck), close to
the 0 to 1.6 ns by which the wake-up moved (table below).

In power-down with only the differential load the outputs now float low, so they step up when
the buffer wakes instead of down. In state 0 they sat at 0.10 V at tt, 0.57 V at ss_cold, 0.26 V
at ss_hot and 0.77 V at ff_hot before EN rose (the same deck), against 0.59 to 0.89 V active. With
a next stage that biases them, they start from its bias instead.

The wake-up bench (``signoff sim signoff/frovec.toml wakeup``, schematic with the core extracted)
moves by at most 1.6 ns, against the same bench on the previous design:

=======================================  ======  =======  ======  ======
wake-up (ns)                             tt      ss_cold  ss_hot  ff_hot
=======================================  ======  =======  ======  ======
state 0, previous design                 51.8    77.1     81.2    44.9
state 0, with the header                 53.5    78.0     82.5    46.5
state 3 at TRIM -8, previous design      67.8    79.6     70.6    59.2
state 3 at TRIM -8, with the header      68.2    79.6     71.4    59.6
=======================================  ======  =======  ======  ======

Results
-------

The out_buffer bench (benches/blocks/out_buffer_ac.sp) drives the buffer from the macro's own
balun, QAF, VGA and bias DAC in state 2, where the load carries the most current, and loads it
with 1 kohm in parallel with 200 fF differential. Figures are from the schematic with the core
extracted (``signoff sim signoff/frovec.toml out_buffer ports --corner tt,ss_cold,ss_hot,ff_hot``,
and ``--at vdd=1.71`` at ff_hot). Margins are VDS - VDSAT, gain and phase are from the VGA output
to the macro output.

============================  ======  =======  ======  ======  ==============
figure                        tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
============================  ======  =======  ======  ======  ==============
gain, 2.45 GHz (dB)           -1.27   -1.17    -1.55   -1.34   -1.38
phase, 2.45 GHz (deg)         -14.4   -13.8    -16.5   -14.6   -14.9
input DC (V)                  1.397   1.303    1.270   1.491   1.334
output DC (V)                 0.732   0.588    0.599   0.869   0.714
sink current, both (mA)       4.95    4.68     4.82    5.22    5.06
sink margin (V)               0.160   0.179    0.155   0.133   0.116
cascode margin (V)            0.326   0.203    0.140   0.457   0.316
follower margin (V)           0.870   0.937    0.877   0.810   0.777
header drop (V)               0.093   0.103    0.108   0.088   0.096
follower gm (mS)              35.5    38.4     30.8    33.6    32.9
input C, differential (fF)    78      75       84      81      83
============================  ======  =======  ======  ======  ==============

Gain changes by less than 0.07 dB across 2.40 to 2.50 GHz at every corner. Before the header
and the p-well estimate the gain was -1.10, -1.03, -1.34, -1.16 and -1.20 dB in the order of the
table (the same bench on the previous design). At tt the p-well estimate accounts for 0.16 dB and
2.6 deg of the change and the header for 0.01 dB (the same bench with the estimate left out).

Output port
-----------

The ports bench (benches/blocks/ports_ac.sp) drives a differential test current into OUTP and
OUTN of the whole macro in state 0, with RF_IN on its 50 ohm source, and takes the load's own
admittance out of the result. The real part of the differential output impedance is positive
from 0.1 to 10 GHz at every corner (row output_passive). It is 82 ohm at 2.45 GHz at tt. Its
least value is now at 10 GHz, where the p-well estimate shunts the output, and no longer at
0.1 GHz, where it is 1/gm of the two followers plus their share of the VGA load (56 ohm at tt).

================================  ======  =======  ======  ======  ==============
figure                            tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
================================  ======  =======  ======  ======  ==============
least Re Zout, 0.1-10 GHz (ohm)   46.0    43.9     40.5    48.4    47.7
Re Zout, 2.45 GHz (ohm)           82.2    80.6     99.8    81.4    83.0
================================  ======  =======  ======  ======  ==============

Design failures
---------------

Header leaked at L 0.15 um
^^^^^^^^^^^^^^^^^^^^^^^^^^

The first header was 120 um at L 0.15 um. With the outputs pulled to VSS through 10 kohm at
ff_hot it put 3.1 uA into them and raised the VDD current from 1.33 to 4.40 uA (DC sweep of the
next stage's bias in a short deck of ours on frovec_core in power-down, schematic with the core
extracted). With the register's clock current on top, the pd row would have missed. At L 0.15 um
the kit's pfet leaks 27 nA per um at ff_hot with 1.89 V across it, and 13 pA per um at 0.2 um (DC
runs of one device), so the header is now 0.2 um long and 240 um wide.

False current in the p-well diode model
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

We first put the p-well junction in as the kit's sky130_fd_pr__model__parasitic__diode_pw2dn
(400 um2, 90 um). The same power-down deck then showed 60 uA in the 0.75 V source at ff_hot
with only 1.7 uA from VDD, and the outputs at 1.05 V. A lone diode from VDD to a node fed
from 0.75 V through 10 kohm drew 13.6 uA from the 0.75 V source at tt and at ff_hot while VDD
supplied 8 pA or less, so the model does not conserve current in ngspice here. The junction is an
estimated capacitor instead.

Results lost between the two passes of the pd bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first two-pass pd deck worked out the figure after the second transient from measures of both.
Each transient makes a new plot in ngspice, and the first pass's measures were not found from the
second, so the deck stopped with "RHS invalid" and printed no figure (``signoff sim`` of the pd
bench at tt and ff_hot). A measure that fails also makes the ``set`` after it fail, which leaves
the variable at the other pass's value and could have let a pass through on the other one's figure.
The deck now works out each pass inside a loop, carries only the running worst and a completeness
flag between passes, and sets the flag only when every measure and check of the pass has a value.

Phase decoder
-------------

rtl/phase_decoder.sv is combinational. A_SPLIT (3 to 5, default 4) sets the units on the weak path in
the 22.5 deg states, and the module stops elaboration outside that range. It is written with
continuous assignments only.

The decoder has two simulation views, both made under build/decoder:

* phase_decoder_cells.spice is the Yosys netlist on sky130_fd_sc_hd cells, used at the operating point
  and in AC. Every output is driven by its own buf_2, added by tools/decoder/cells_spice.py.
* phase_decoder_cosim.spice runs the compiled RTL in d_cosim (Icarus) behind adc_bridge and dac_bridge
  (100 ps edges), with a buf_2 on VDD on every output. The .vvp path is written into it as an absolute
  path when it is generated.

The ivlng shim gives the module's ports in declaration order and each vector most significant bit
first, and the wrapper's bridges follow that order.

A check of every state k with t = -8, 0 and +7 (48 codes, varied QTRIM and EN) was run on both views.
The cell view matched the table in all 48 codes. The cosim view did not, as described below.

Known failure: d_cosim drops output events
------------------------------------------

In ngspice 45 the cosim view loses output updates. When several inputs change within a short time,
the RTL (seen with $monitor) computes the right outputs, but some never reach the dac_bridge. With
the d_cosim delay at 10 ps ngspice warns "output scheduled with impossible delay", and with 50 ps to
1 ns the updates are dropped without a warning. The 48-code transient also stopped at 18 ns to 72 ns
with "Timestep too small". Changing the timescale from 1 ns to 1 ps and replacing always_comb with
continuous assignments did not help. Until this is solved the cosim view must not be trusted for
the function bench. benches/blocks/decoder_cosim_tran.sp shows the fault, because state 1 (k = 3)
reads 8 units on the Q tail instead of 12.

Behavioural model
=================

models/frovec.va describes the signal path from the RF_IN pin to the buffer outputs as one
Verilog-A module, frovec_model. OpenVAF compiles it to an OSDI library and ngspice loads it with
its ``osdi`` command. The module is continuous time throughout, so it runs in AC and in transient
alike. Its inputs are the decoder outputs, so a logic bench can drive it from the synthesised
decoder or from the RTL, and a code sits on a pin as a level above or below ``v_logic``.

==========================  =========  ===================================================
pin                         direction  description
==========================  =========  ===================================================
rf_in                       input      RF_IN pin voltage, loaded by the balun's input shunt
outp, outn                  output     buffer outputs, ideal sources around ``v_out_cm``
st0 to st4                  input      DAC groups of 1, 1, 2, 4 and 8 units, 1 to the Q tail
si, sib, sq, sqb            input      quad polarities; both or neither of a pair gives no output
tm0 to tm3, tdir            input      trim magnitude and direction
qt0 to qt3                  input      QTRIM
ena                         input      1 active; 0 zeroes the balun and both tails
vss                         supply     reference of every level and every node
==========================  =========  ===================================================

Equations
---------

The DAC sums the groups that ST sends to Q into IDAC_Q and the rest into IDAC_I, and adds
TM times ``i_trim_source`` to the path that TDIR names while it takes TM times ``i_trim_sink``
from the other. Each path then runs at a share x = IDAC / 160 uA of the full scale.

The balun loads RF_IN with ``g_rf_in`` and ``c_rf_in``, lags the pin voltage by ``tau_balun``
and drives a differential current ``gm_balun v_lin tanh(v / v_lin)`` into 80 ohm and
``c_balun`` on each side. The QAF is built as drawn: ``c_qaf`` from each input to its Q output,
the coil ``l_qaf`` with the series resistance that gives ``q_coil`` at 2.45 GHz, and 2R as the
base conductance ``g_base`` beside four binary branches. Each branch is two halves of
``r_unit / 2^k`` with its switch between them, and the switch's nodes carry ``c_switch_on``
or ``c_switch_off`` times 2^k. The block runs can't tell a switch's resistance from its branch's,
so the unit switch is held at 100 ohm, about its on-resistance at tt, and ``r_unit`` takes the
rest at each corner. We first lumped the switches' capacitance at the ends of 2R, and the Q to I
ratio came out 0.9 deg off at every code, so the branches are now spelled out. The VGA inputs
load the four QAF outputs with a C and a G that are quadratic in the path's share, fitted per
path because each input also sees the other path through the shared load.

A path's transconductance is ``gm_full x^power (1 + bend x) / (1 + bend)``, lagged by the
quad source pole ``tau_quad / sqrt(x)`` and advanced by the parameter ``lead``. The square root is what the block
runs show: the lag against full current grows as 1/sqrt(x) within 0.15 deg from 3 to 16 units,
where a cubic in x missed by 0.9 deg at 3 units. A path with no current keeps a leak of
``g_leak`` and ``c_leak``, the coupling through Cgd and the neutralising caps, about 5% of an
axis vector. Both paths drive the shared load, ``r_load`` in parallel with ``c_load``, through a
first-order all-pass of ``tau_delay`` for the excess phase of the chain, into the buffer's gain
``a_buffer`` and pole ``f_buffer``. ``r_load`` is held at 500 ohm and only sets the scale of the
fitted transconductances.

The balun and each path limit as tanh with a linear range ``v_lin`` that gives the third-order
term of a square-law pair at the gm/ID of the block run's operating point. A path's range
follows ``sqrt(v_lin_weak^2 + (v_lin_full^2 - v_lin_weak^2) x)``, fitted to its gm/ID at full
and at a quarter share. This is an estimate, not a fit to a two-tone run of the transistors.

Fit
---

The model bench (frovec/bench_model.py) loads three circuits into one ngspice session. The
first holds the macro's blocks with the decoder outputs driven by sources and sense sources at
the QAF's input, the VGA inputs, IREF and both DAC outputs (frovec/model_blocks.py). On it we
run 22 AC sweeps at 2.40, 2.45 and 2.50 GHz and 9 operating points, and frovec/model_fit.py
takes the parameters from them in this order:

==========================  =====================================================================
parameters                  taken from
==========================  =====================================================================
DAC groups and trim         IDAC_I and IDAC_Q at 0, 1, 2, 4, 8, 12 and 16 units and at TRIM +7 and -8
VGA input loads             current into the VGA inputs over the QAF output voltage, every split
QAF                         V(I) and V(Q) over the QAF input at QTRIM 0, 4, 8, 12, 15 and every split
balun                       QAF input over V(RF_IN), with the fitted QAF as its load
RF_IN shunt                 V(RF_IN) behind the 50 ohm source
paths, load, delay          VGA output over V(I) and V(Q), from runs with both Q polarities at each
                            split (0 to 16 units, and 4 and 12 units at TRIM +7 and -8)
buffer                      buffer output over VGA output
linear ranges               gm/ID of the balun pair and of the I pair at 16 and at 4 units
==========================  =====================================================================

The runs with both Q polarities give each path's response on its own, and at 0 and 16 units
the leak of the path with no current. The bench fits once at the corner and, where the corner
is not 1.8 V and 25 C, once more there from the same blocks.

Bench
-----

The second circuit is the macro's AC bench with the model on the macro's own decoder outputs
(xdut.st0 and so on), fed from the same source through its own 50 ohm, so one AC run gives the
transistor and the model response of a state at the same codes. The third holds the model alone,
one instance per state and code, which scans every QTRIM and TRIM code of the production trim in
two AC runs. It also sweeps the 16 states at the codes under test, and the bench stops if that
sweep and the model on the decoder differ by more than 1e-6, which would mean the decoding in
frovec/model.py has left the RTL.

The model's own trim picks QTRIM and TRIM at 1.8 V and 25 C on the fit made there, and the
codes are held at the corner. The bench then sweeps the 16 states from 2.40 to 2.50 GHz at
TRIM 0 and QTRIM 8 and at those codes, and prints:

==============================  ==============================================================
figure                          meaning
==============================  ==============================================================
agreement_deg                   the larger of the two below, the specification's model agreement
agreement_untrimmed_deg         model minus transistor RMS phase error, magnitude, TRIM 0, QTRIM 8
agreement_trimmed_deg           the same at the model's trim codes
qtrim_code, trim_code           the model's trim codes
dac_sum_error_pct               worst magnitude of IDAC_I + IDAC_Q - 160 uA over the 16 states at TRIM 0, in %
iref_ua                         IREF from the bench's PMOS mirror, 8 units on each path
qaf_fit_residual_deg            worst phase residual of the QAF fit
vga_fit_residual_deg            worst phase residual of the path fit
==============================  ==============================================================

It also prints both RMS errors and both mean gains at each code set. A run took 29 s of one core
at tt, where one fit serves both conditions, and 37 to 59 s at the other corners, two runs at a
time (``signoff sim ... model --corner tt`` and ``--corner ss_cold,ss_hot,ff_hot -j 2``, from the
files each run folder left).

Results
-------

Nominal runs of ``signoff sim build/model/frovec_model.toml model --corner tt,ss_cold,ss_hot,ff_hot
--samples 20 --seed 31``, a configuration that includes signoff/frovec.toml and adds the model
bench as proposed for it. The core is the extracted gilbert_core, every other block its schematic.
The runs of the timing above gave the same figures.

========  =====  ====  ==================  =============  ===============  ============
corner    QTRIM  TRIM  transistors (deg)   model (deg)    agreement (deg)  DAC sum (%)
========  =====  ====  ==================  =============  ===============  ============
tt        7      -2    2.02 / 0.92         2.02 / 0.90    0.03             0.54
ss_cold   12     -1    4.21 / 2.66         4.13 / 2.70    0.08             6.52
ss_hot    12     -1    9.39 / 3.90         9.00 / 3.46    0.43             2.59
ff_hot    3      -3    6.57 / 2.89         6.64 / 2.89    0.07             5.38
========  =====  ====  ==================  =============  ===============  ============

RMS phase errors are untrimmed / trimmed, worst over the band. The model's codes equal those of
the trim bench at every corner (its nominal runs in make corners).

In a mismatch sample the block circuit and the macro are separate instances, each with its own
draws, so the sample's agreement compares two different parts (up to 2.04 deg among the 20 samples
at tt). The model agreement row is therefore held at the nominal run of each corner.

Model against its own instance
------------------------------

To check the model part by part, the bench also sweeps the 16 states on the block circuit
itself, the instance the model was fitted from, with the decoder outputs that frovec/model.py
decodes for each state (BlockChain.state_response). It does so at TRIM 0 and QTRIM 8 and at the
model's trim codes, at the corner's supply and temperature, and compares the model's sweep on
the same fit state by state. For each state k from 1 to 15 and each frequency the difference is
the model's phase of state k relative to state 0 minus the transistors'. The bench prints the RMS
of that difference over the states at the worst frequency and code set (state_agreement_deg),
its least and greatest value (state_difference_min_deg and state_difference_max_deg), and the
transistors' own RMS phase error on the block circuit (chain_error_untrimmed_deg and
chain_error_trimmed_deg). A common rotation of every state is no disagreement, because the phase
is taken against state 0.

In the first runs (``signoff sim signoff/frovec.toml model --corner tt --samples 2 --seed 31``)
the difference was 0.09 deg RMS nominal (band -0.14 to +0.20 deg) and 0.16 to 0.18 deg in the two
samples (band -0.38 to +0.21 deg), while the same samples' agreement against the macro read 2.05
to 2.54 deg. The own row model_state_agreement holds the RMS to 1.5 deg at every corner with
three samples, and the model record gives it for every sample of ``make model``.

The model record (``make model``, written 2026-12-21 04:25 UTC on the present circuit) gives the
RMS phase error after trim over 1000 drawn parts a corner. Its worst parts are 1.92, 3.25, 4.71
and 3.86 deg at tt, ss_cold, ss_hot and ff_hot. The corner record written 2026-12-20 08:13 UTC
(make corners), on the circuit before the balun, output buffer and bias DAC changes, has 1.28,
3.01, 4.59 and 3.31 deg over the 51 transistor runs of each corner. The model's two-tone IIP3 in
state 2 at tt is 1.41 dBm, against 0.01 dBm from the transistor bench in the model record's runs,
so the model reads the present circuit's linearity 1.4 dB high. Before those changes the two
were 0.12 and 0.19 dBm.

DAC sum off by more than 2%
---------------------------

The sum IDAC_I + IDAC_Q is the same in every state by construction, so its error is a gain
error of the DAC and its reference. It misses 2% of 160 uA at three corners (same runs, the sum
in the state with the largest error, IREF with 8 units on each path):

========  ==========  =========  ===================  ===============
corner    sum (uA)    IREF (uA)  sum over 3.2 IREF    sum over 160 uA
========  ==========  =========  ===================  ===============
tt        159.1       49.35      +0.8%                -0.5%
ss_cold   149.6       48.31      -3.2%                -6.5%
ss_hot    155.9       48.94      -0.5%                -2.6%
ff_hot    168.6       49.74      +5.9%                +5.4%
========  ==========  =========  ===================  ===============

Three things add up, read from the operating point of the block circuit with 8 units on each
path (a copy of the bench's block deck that prints the bias devices, run at tt, ss_cold and
ff_hot):

* The bench's PMOS mirror for IREF (benches/common/fixture.spice) runs its output at 0.47 V of
  VSD against 1.45 V on its diode at ss_cold and gives 48.3 uA instead of 50 uA.
* xpleg copies the reference diode with its drain on pcas, 0.61 V at ss_cold and 1.16 V at
  ff_hot against about 0.8 V on the diode, which costs -1.9% and +2.4%.
* At ff_hot the bottom devices of the self-biased PMOS reference and units sit in triode
  (xpref_s at 0.22 V of VSD against a VDSAT of 0.25 V), because the cascode's VSG is barely
  above the resistor's drop. The reference cascode runs at 0.25 V of VSD and the unit cascodes at
  0.68 V, so the two bottoms settle at 0.22 and 0.24 V, which in triode gives the units 3.3% more.

No mend was made. Moving the resistor only trades the bottom devices' margin against the
reference cascode's at ff_hot, where both can't be met with these low-VT devices, and the same
bias feeds IBUF and VCM. A mend needs a separate cascode bias or resized PMOS units and a
cascoded leg, checked again on every bench that uses the bias.

Row on the DAC's groups
-----------------------

A steered group drawn at the wrong width moves the fitted group current, while the model is
refitted from the same faulted blocks and the trim takes back part of its phase error, so neither
model_agreement nor phase_error reliably catches it. The sum against 160 uA would, but the clean
design misses 2% there as shown above. The row therefore holds the groups against each other: the
model bench prints ``dac_unit_error_pct``, the worst deviation of a group's fitted current from its
units times the mean unit current at TRIM 0, and the own row dac_units allows 3%. That figure does
not depend on IREF or on the reference copy. On the clean design it is 0.28, 1.44, 1.35 and 1.19%
at tt, ss_cold, ss_hot and ff_hot, worst in the lone units (fits of the model bench runs listed
above, read from their model_fit.json). The planted fault tests/faults/dac_group_half_width.patch
draws the 4-unit group with the devices of the 2-unit group.

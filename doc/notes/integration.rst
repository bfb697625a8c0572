Integration of the macro
========================

Design failures met while putting frovec_core together, each with its cause and fix.

Junction areas a factor of 10^12 too small
------------------------------------------

The first cuts of gilbert_core and bias_dac gave every MOS its drain and source areas with a
``p`` suffix (``ad=11.6p``). The kit's models run with ``.option scale=1.0u``, so areas are
already in square microns and ``11.6p`` meant 11.6e-24 m2. Every junction capacitance of the
two blocks was lost, and the path phase spread of gilbert_core read 1.9 deg instead of 2.8 deg
(benches/blocks/gilbert_phase.sp, tt, schematic). The suffixes were removed and the phase
spread measured again.

Trim bench killed for memory
----------------------------

The first sign-off run of the trim bench at tt lost 9 of its 10 mismatch samples to the
kernel's out-of-memory killer. ngspice keeps every plot of a session, and a trim search runs
over 200 analyses, so each process grew past 8 GB. The AC session now saves only the three
nodes it reads and destroys each plot once its raw file is read. A session holds about
460 MB from start to end.

Operating points cost most of the trim bench
--------------------------------------------

Every AC analysis finds its operating point again from zero, and with the mismatch models it
takes 200 to 350 Newton iterations, with or without KLU, nodesets or a larger gmin. Three
changes brought one AC point from about 1.4 s to about 0.7 s:

* Straight Newton iteration is skipped (``option noopiter``), because dynamic gmin stepping
  alone gets there in fewer iterations.
* Parallel unit devices of the tail mirrors and of the DAC groups are written as multi-finger
  devices (8 devices of 4 fingers for each 1:32 tail, one device a DAC group). The mismatch
  model scales with each device's area, so the spread of a group is unchanged.
* Only the decoder outputs with heavy loads (the quad gates, the QAF switches and ENA) keep a
  buf_2. The standard cells cost about twice as much per Newton iteration as all the analog
  blocks together.

The sign-off trim bench also finds QTRIM and TRIM by ternary search (8 to 11 codes each)
rather than by the full scan that ``make trim`` runs, because CI runs it 44 times.

Transient view of the decoder
-----------------------------

The RTL in ngspice's d_cosim loses output events (doc/notes/output.rst), so the function,
wake-up, power-down and IIP3 benches run the synthesised kit cells instead. The cells are
the logic that will be built, on the same VDD, so their switching and leakage are in every
figure.

Wake-up held up by VCM
----------------------

The first wake-up runs took 161 ns at tt and 190 ns at ss_cold against 150 ns (wakeup bench,
schematic). Probing the bias nodes after EN rose showed VCM still short of its final value
after 250 ns. In power-down VCM is pulled to VSS, so the four 1.9 pF coupling caps must be
charged again through the VGA gate bias, and the VCM replica got only 50 uA. The balun's
1.2 mm tail gate line was next, slewed by 50 uA of IBAL, and the buffer's sink gate line by
50 uA of IBUF. VCM now gets 400 uA, the gate bias resistors are 2 kohm instead of 6.5 kohm,
and IBAL and IBUF are 200 uA. Wake-up became 57 ns at tt and 75 ns at ss_cold (signoff sim of
the wakeup bench, schematic). The extra bias current costs about 1.2 mW.

Gain at the hot corners
-----------------------

The first full sign-off run gave an average gain of -1.3 dB at tt, -2.8 dB at ss_hot and
-4.2 dB at ff_hot (trim bench, schematic), against at least -2 dB. Two attempts are recorded
here, with the function bench's mean gain, which reads about 0.3 dB below the trim bench's.

* Attempt 1: VGA input pairs from 80 um to 160 um. At a fixed load drop the VGA gain is
  gm/ID times that drop, and the wider pair runs at higher gm/ID. The axis gain of
  gilbert_core rose from 5.8 dB to 8.1 dB at tt (gilbert_phase bench), the function bench's
  mean gain went from -4.57 dB to -3.50 dB at ff_hot and from -2.21 dB to -0.44 dB at
  ss_hot. The neutralising caps were resized to 10 x 10 um for the least path phase spread
  (3.75 deg at tt), and the split went from 3 to 4 units.
* Attempt 2: VGA load 12.7% larger. The load drop at ss_hot stays inside the headroom of
  the quads and the buffer. The function bench's mean gain went to -3.03 dB at ff_hot and
  +0.56 dB at tt.

Tail mirror headroom
--------------------

The headroom bench found the bottom devices of the weak path's tail mirror only 7.5 mV above
VDSAT at ss_hot, against 50 mV. In the self-biased cascode the bottom devices get
VGS_bottom + I R - VGS_cascode, so at 40 uA of the weak path the I R term is a quarter of its
axis value. Raising VCM does not help them, because it only lifts the tail node above the
cascodes. The cascode units are now twice as wide (lower VGS at every current), the bias
resistor is 20% longer, and the VCM replica's drop is 14% larger, which gives the cascodes
back what the resistor takes at 160 uA. The least margin became 54 mV at ss_hot and 64 to
66 mV at the other corners (headroom bench, schematic), with the input pairs at 54 mV or more.
The path phase spread of gilbert_core grew to 4.0 deg at tt and 5.1 deg at ss_hot
(gilbert_phase bench), which the gilbert_path_phase row keeps open.

Gain at the hot corners, continued
----------------------------------

After the two attempts above the trim bench gives -2.70 dB at ff_hot (signoff sim of the trim
bench, schematic), still short of -2 dB.

* Attempt 3: balun loads from 80 ohm to 110 ohm, so less of the signal current is lost beside
  the QAF's 13 ohm input, and the buffer sinks from 2.5 mA to 3 mA. The balun and QAF gained
  0.30 dB at ff_hot and tt, and the buffer 0.15 dB (balun_qaf and out_buffer benches,
  schematic). It was not kept, because the QAF's DC level rose to 0.56 V at ss_cold, which
  cuts the QTRIM switches' gate drive to 1.15 V, and the buffer cost 1.8 mW for little gain.
* A common-gate plus common-source balun was tried as a block on its own. It gives each drain
  gm times the input instead of gm/2, and balun and QAF reached -0.25 dB at tt and -0.88 dB
  at ff_hot (a copy of the balun_qaf bench, nominal poly and MIM at ss and ff), about 5 dB
  better. Its PMOS current sources at L = 0.15 um let the QAF's DC level wander from 0.24 V at
  ss_cold to 0.64 V at ff_hot and put the common-gate device in triode at ff_hot, so it was not
  put into the macro. It needs mirrors whose reference drain sits at the output's voltage, or
  longer devices, and its power-down and wake-up are not simulated yet. It is not an option
  for the macro, because the specification's balun is a resistively loaded differential pair.

Gain at ff and 1.71 V
---------------------

Rows apply from 1.71 to 1.89 V, so ff at 1.71 V and 85 C (the trim bench with ``--at vdd=1.71``)
counts as a corner for gain_avg. There the first cut gave -3.45 dB, and the headroom bench read
43 mV at the I tail cascode. We hold gain_avg to -1.5 dB on the schematic at every corner and at
this crossing, 0.5 dB above the specification's limit, so that extraction of the core can't take
it under.

==============================  ======  =======  ======  ======  ==============
trim bench, schematic           tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
==============================  ======  =======  ======  ======  ==============
gain_avg, first cut (dB)        +0.38   +2.98    -1.10   -2.70   -3.45
headroom, first cut (mV)        66      65       54      64      43
==============================  ======  =======  ======  ======  ==============

The loss budget below is for state 0 at ff, 1.71 V, 85 C, with QTRIM 8 and TRIM 0 (whole-macro AC
session as in the trim bench, schematic). State 0 reads about 0.3 dB above the average of the 16
states, which is the law's share.

=================================  ==========  ==========
stage, 2.45 GHz                    first cut   now
=================================  ==========  ==========
RF_IN to the balun gate (dB)       -1.16       -0.80
balun gate to balun output (dB)    -8.44       -7.38
balun output to QAF output (dB)    +2.92       +2.93
MIM coupling to the VGA gate (dB)  -1.09       -0.74
VGA gate to VGA load (dB)          +6.01       +6.99
buffer (dB)                        -1.42       -1.20
RF_IN to output (dB)               -3.17       -0.20
=================================  ==========  ==========

The crossing lost 0.72 dB in state 0 against ff_hot at 1.89 V, 0.25 dB in the balun, 0.39 dB in
the VGA and 0.06 dB in the buffer. No device of the signal path is in triode. Two things add up:

* Every bias current falls by 4 to 5% with the supply. The DAC's PMOS units have their bottom
  devices at 0.22 V of VSD against 0.24 V of VDSAT at ff_hot, so their cascodes give little
  output resistance and IDAC follows VDD (3%). IBAL and the balun's 1.2 mm tail lose current
  with their VSD as well (4.9% together).
* The VGA input pairs' VDS falls from 0.48 to 0.35 V, because VCM does not follow VDD while the
  quad sources do. The pairs' output conductance rises by 9% and takes more of the signal
  current beside the quads.

Attempt 4 changed the macro outside gilbert_core. Each step's gain is for state 0 at the crossing
in the same AC session.

* The VGA load is 19% larger (146 ohm at tt). Its drop comes out of the output buffer's cascode
  margin, so the buffer was given room first. Its cascodes are twice as wide, its reference
  resistor is 2.2 kohm instead of 3.1 kohm and its followers are 0.25 um long instead of
  0.35 um (Output buffer and phase decoder, section Headroom). Together +1.2 dB, 1.0 dB of it in
  the VGA and 0.2 dB in the buffer.
* The balun's input and AC-ground capacitors are 10 pF instead of 5 pF, +0.8 dB. The larger
  input capacitor lifts the gate divider from 0.88 to 0.91 with the wider pair below in place,
  and the larger AC ground keeps the undriven gate quieter.
* The VGA's coupling capacitors are 2.9 pF instead of 1.9 pF, +0.35 dB.
* The balun pair is 1280 um instead of 960 um at the same current, +0.5 dB.
* Two fifths of the VCM replica's drop is n-diffusion instead of high poly. Its process spread
  is smaller, so VCM sits higher at ff, where the tail cascodes need it, and no higher at ss,
  where the input pairs need their VDS. The I tail cascode at the crossing went from 43 to
  59 mV.

The crossing now loses 0.64 dB against ff_hot at 1.89 V in state 0, most of it still in the bias
currents. The result holds the target at every corner (trim bench, schematic, no mismatch):

==============================  ======  =======  ======  ======  ==============
trim bench, schematic           tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
==============================  ======  =======  ======  ======  ==============
gain_avg (dB)                   +3.24   +5.81    +1.61   +0.18   -0.49
phase_error (deg)               2.99    3.68     5.78    4.11    4.47
gain_spread (dB)                0.62    0.60     0.29    0.57    0.56
headroom (mV)                   66.1    65.2     55.9    67.9    58.5
==============================  ======  =======  ======  ======  ==============

Active power at tt is 39.9 mW (function bench, schematic), against 39.1 mW before, and the
power-down current at ff_hot is 1.33 uA (pd bench, schematic), against 0.78 uA before. The
gain now spans about 6 dB over corners, most of it from the VGA load's poly spread and the
pairs' gm at -40 C. No row bounds it from above. IIP3 at tt is -0.36 dBm against -0.89 dBm
before (iip3 bench, schematic), still short of the stretch figure.

Wake-up after the gain changes
------------------------------

With the larger capacitors the wake-up at ss_hot went from 99 ns to 134 ns (wakeup bench,
schematic). Probing the bias lines showed VCM as the slow one. It recharges four 2.9 pF coupling
capacitors through its own output resistance, about 1/gm of the replica plus the 1.2 kohm drop,
and at ss_hot the gain moves by 0.016 dB for each mV of VCM because the input pairs run close to
their VDS limit there. The balun's VB settles more slowly still, but the gain hardly depends on
it (0.01 dB for 50 mV). The VCM leg now carries 600 uA with the replica and the drop scaled to
keep VCM where it was, which costs 0.36 mW. Wake-up is 117 ns at ss_hot and 68 ns at tt (wakeup
bench, schematic).

Crossed corners
---------------

The balun_qaf, out_buffer, ports and headroom benches were run once at each corner of
benches/crossed_corners.toml (signoff sim, schematic). Every row of the first three holds at
every crossed corner. The least figures were a QAF input of 11.2 ohm (ff_cold), balun and QAF
gain of -5.30 dB (ff_hot_1v71), buffer gain of -1.32 dB (ss_hot_rclow), and least real parts of
4.0 ohm at RF_IN and 47.7 ohm at the output.

The headroom row missed at two crossings in that run, 46.6 mV at ss_cold_rclow and 36.6 mV at
ss_hot_rclow, both at the bottom device of the I tail mirror in state 3, where the weak path
carries 4 units. The self-biased cascode sets that device's VDS from the drop across a high-poly
resistor, which is 13% low with low poly while the slow devices need more VDSAT. The first cut
missed there too (46.3 and 31.8 mV). The cascodes of the tail mirror are now low-VT devices with
a two-square bias resistor (Gilbert core, section Cascodes), and the last ``make crossed`` run
(extracted core, record in doc/crossed_record.rst) gives 54 mV at ss_hot_rclow at TRIM -8, the
least of every crossing. Every other row of these benches holds at every crossing in that run.

Load and low-VT quads
---------------------

The gain work above ran with the first cut's regular-VT quads. gilbert_core then moved to 48 um
low-VT quads, so the pairs keep their VDS at ss_hot (Gilbert core, section Gilbert core). A quad's
own margin is roughly its VT less the load's drop, and with the 3.2 um load the low-VT quads went
into triode with fast devices and high poly: -21 mV at ff_hot_rchigh and 0 mV at
ff_hot_1v71_rchigh (headroom bench at the crossed corners, schematic). Regular-VT quads with
the same load left the I pair 28 mV over VDSAT at ss_hot instead. The load is now 2.5 um, which
gives 61 mV at ff_hot_rchigh, 79 mV at ff_hot_1v71_rchigh and 56 mV at ss_hot. It costs about
0.9 dB at ff, 1.71 V, 85 C against the 3.2 um load (trim bench, schematic: +0.51 dB with 3.2 um,
-0.36 dB with 2.6 um), which the cross bleed of the core had already won back.

Mismatch of the bias reference
------------------------------

In the sign-off run of the first cut, mismatch sample 2 lost 1.0 to 1.3 dB of average gain at
every corner. Probing that sample at tt (whole-macro AC session on the first cut's netlist, seed
2) showed the VGA tails 15% short of their nominal current, in two steps:

* The DAC's PMOS reference leg (xpleg) copies the IREF diode (xref_n) 1 to 1, and both were
  4/0.5 um. In sample 2 the copy gave 47.2 uA against 50.8 uA in the diode, so every DAC output
  (IDAC, IBUF, VCM) was 7% low.
* The VGA tail mirror's reference unit is one 12/0.15 um device against 32 units in the tail. In
  sample 2 the I tail gave 3.58 times its input instead of 3.91 (per group of four units), 8%
  less.

The VGA's gain goes with its tail current, so the two steps cost about 1.1 dB. Both are small
devices setting a current that the whole macro scales from, which is a design weakness. The
DAC's diode and its copy are now 8/1 um (the IBAL sink scaled with them to 32/1 um), four times
the area for half the spread. The tail mirror's units are in gilbert_core and stay at
L = 0.15 um, where the reference unit's spread remains the larger share.

Samples are drawn in the order of the netlist's devices, so once the netlist changes a sample
number stands for another part, and the check is statistical. With ten samples (signoff's default
seed, trim bench, schematic):

==========================  ==========================  ==========================
corner                      first cut                   now
==========================  ==========================  ==========================
tt                          sample 2 1.1 dB below       2.68 to 3.52 dB against
                            nominal                     3.24 dB, sigma 0.30 dB
ff, 1.71 V, 85 C            -4.44 to -3.20 dB against   -0.99 to -0.31 dB against
                            -3.45 dB, sigma 0.34 dB     -0.49 dB, sigma 0.26 dB
==========================  ==========================  ==========================

No sample now falls more than 0.56 dB below its nominal part, and every sample at the crossing
stays above -1.5 dB.

Bias DAC out of saturation
--------------------------

The headroom bench first held only the signal path. We extended it to every current source of
bias_dac and ran it on a working copy of the previous bias_dac, with its internal nets renamed to
the bench's roles (signoff sim of the headroom bench, drawn core extracted). Least VDS - VDSAT in
mV over the 16 states at TRIM -8, 0 and +7:

=======================  ======  =======  ======  ======  ==============
previous bias_dac        tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
=======================  ======  =======  ======  ======  ==============
steered unit sources     47      93       54      -12     -19
steered unit cascodes    257     87       134     419     255
IBUF source              44      91       42      -14     -22
IBUF cascode             180     68       -2      301     139
VCM source               34      63       -5      -20     -33
VCM cascode              32      -73      -156    153     0
=======================  ======  =======  ======  ======  ==============

The trim units, the trim sink and the IBAL sink had 142 mV or more everywhere. Three things were
wrong:

* VCM sits only 0.31 V under VDD at the ss corners, and the leg stacked a source and a cascode
  there, so the cascode ran in triode and VCM followed VDD by 0.41 V/V at ss_hot (operating
  points at 1.71 and 1.75 V).
* The IBUF cascode keeps about pcas + VT less its drain voltage. With IBUF at 1.24 V at ss_hot
  that needed pcas 50 mV higher than the DAC's sources could give up.
* In the self-biased cascode every source sits at VSG_s + I R - VSG_c, about 0.24 V at every
  corner, while the sources' VDSAT grows to 0.25 V at ff_hot. The steered units' sources were in
  triode at ff_hot, which Behavioural model (section DAC sum off by more than 2%) had already
  seen as a 3% high DAC sum there.

The cascodes are now three times as wide as their sources. Their lower VGS lifts every source by
about 75 mV and leaves each cascode's own margin where it was. The steering switches are three
times as wide too, which gives the cascodes back 75 mV at ss_cold, where the 1 um per unit
switches took 0.25 V. VCM comes from one uncascoded device, and IBUF from its own long-channel
mirror (VGA, Gilbert core and bias DAC, section Bias DAC, has the table of every current source
after the change). The least margin of the DAC is now 75 mV, on the unit sources at ff, 1.71 V,
85 C, and the least of the macro is still the tail mirror's 63 mV at ss_hot. At the ten crossed
corners the DAC keeps 75 mV and the macro 54.9 mV, at ss_hot_rclow on the tail mirror (headroom
bench on benches/crossed_corners.toml, drawn core extracted).

The uncascoded VCM source runs at more VSD than the DAC's reference above ss, so it gives 2%
under its share of the reference at ss_hot and 11% over at ff_hot. The replica was resized so
that VCM stays where it was at ss (1.400 V at ss_hot against 1.399 V), and it sits higher at tt
and ff (1.322 V at ff_hot against 1.284 V). This lifted the I tail cascode at ff, 1.71 V, 85 C
from 75 to 93 mV, and gain_avg there is -1.03 dB against -1.00 dB before (trim bench, no
mismatch, drawn core extracted).

IREF compliance
---------------

The IREF transmission gate dropped 0.41 V at ss_cold. The diode sits near 0.84 V there, and the
switch's PMOS half with its source near 1.24 V had little more than its threshold, so an external
reference source was left 0.47 V. The switch must stay above the diode, because the diode's
copies keep their sources on VSS. Drops at ss_cold and leakage in power-down at ff_hot, from the
macro's operating point in state 0 and in power-down (drawn core extracted):

===========================================  =============  ===============  ==================
switch                                       drop, ss_cold  left to source   leakage, ff_hot
===========================================  =============  ===============  ==================
regular VT, 4/0.15 um PMOS, 2/0.15 um NMOS   0.405 V        0.468 V          not read
regular VT, 40/0.15 um PMOS, 4/0.15 um NMOS  0.254 V        0.618 V          not read
regular VT, 80/0.15 um PMOS, 8/0.15 um NMOS  0.220 V        0.652 V          not read
low VT, 16/0.35 um PMOS alone                0.086 V        0.785 V          2.51 uA
low VT, 64/1 um PMOS, 4/0.15 um NMOS         0.080 V        0.791 V          0.07 uA
===========================================  =============  ===============  ==================

Width alone buys little, because the regular-VT switch runs near threshold at ss_cold. The
low-VT PMOS at minimum length leaked too much in power-down, so the PMOS half is 1 um long. The
IREF pin now sits between 0.79 and 0.92 V over the corners (headroom bench), which leaves an
external source 0.79 V at ss_cold. The bench's own IREF mirror gains from it too: the model bench
reads 49.23 uA at ss_cold, against 48.3 uA before.

Low-VT leakage in power-down
----------------------------

The first version of these repairs read 7.73 uA of power-down current at ff_hot against 5 uA
(signoff sim of the pd bench, drawn core extracted). Two low-VT PMOS devices had the whole
supply across them with VGS at zero: the uncascoded VCM source (2.48 uA), which had been
stacked under its cascode before, and the 16/0.35 um IREF switch (2.51 uA). The IREF switch is
now 1 um long, and VCM is held at VDD in power-down with its replica opened at the foot, so its
source sees no VSD. The pd bench now reads 2.76 uA at ff_hot, against 3.45 uA before.

Active power across the supply
------------------------------

Active power was 44.48 mW at tt, 1.89 V, 85 C against the specification's 44 mW (function bench,
drawn core extracted), so the own row active_power_hot_high now holds that crossing. The bias legs
that set the wake-up (VCM, IBAL, IBUF) were cut only with the wake-up bench run in the same change,
since 50 uA each had once cost 161 ns at tt. The table gives the wake-up at ss_hot, the slowest
corner, for each step (wake-up bench, drawn core extracted). Rows marked probe ran a copy of its
deck that also saves the bias nodes.

===========================================================  ===========  ===========
VCM leg and balun VB copy                                    wake-up      run
===========================================================  ===========  ===========
600 uA, pulled to VSS in power-down, VB 100 uA (before)      81.2 ns      signoff sim
400 uA behind a power-down switch, VB 25 uA                  91.8 ns      signoff sim
400 uA behind a power-down switch, VB 100 uA                 94.7 ns      probe
300 uA behind a power-down switch, VB 100 uA                 109.8 ns     probe
300 uA, held at VDD in power-down, VB 25 uA                  68.6 ns      probe
200 uA, held at VDD in power-down, VB 25 uA                  86.9 ns      signoff sim
250 uA, held at VDD in power-down, VB 25 uA                  73.1 ns      signoff sim
===========================================================  ===========  ===========

Pulled to VSS, VCM has to charge the four 2.9 pF coupling caps by 1.4 V, first at the leg's
current and then through the replica's output resistance, which grows as the current falls. Held
at VDD, it starts 0.3 V above its value and the replica, which conducts hard there, pulls it
down. The balun's VB copy hardly matters to the wake-up. VB now rises with a time constant of
about 250 ns and is still 0.1 V short in the bench's settled window (probe), yet the gain moves
by less than 0.03 dB between the bench's two late windows.

The kept design runs VCM at 250 uA, the VB copy at 25 uA into 11.7 kohm, IBUF from a mirror on a
25 uA copy of IREF, and leaves unselected trim units open rather than dumping 34 uA to VSS. At
tt, 1.89 V, 85 C the VDD current fell by 0.40 mA (operating point in state 1), and the function
bench reads 43.74 mW there and 40.06 mW at tt, 1.8 V, 25 C, against 44.48 and 40.64 mW before.
Wake-up is 64.5, 71.0, 73.1 and 60.4 ns at tt, ss_cold, ss_hot and ff_hot, against 67.8, 79.6,
81.2 and 59.2 ns before. A VCM leg of 200 uA would save about 0.1 mW more (50 uA at 1.89 V) for
14 ns of wake-up at ss_hot, and we kept the wake-up margin instead.

With the trim units open, the leakage of their switches holds the idle IDAC line at 0.19 V in
state 0 at ss_hot, where the dumped units had left it at 0.06 V (operating points). The idle
path's tail then carries 4 nA at tt and 0.57 uA at ff_hot, against 5 mA in the other path.

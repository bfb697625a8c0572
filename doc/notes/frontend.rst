Balun and QAF
=============

Design
------

The balun is a PMOS differential pair (1280 um, L 0.15 um) on a 10 mA tail.
RF_IN reaches one gate through a 10 pF MIM cap, and the other gate is held at
AC ground by a second 10 pF cap. Both gates are biased at VB (about 0.3 V),
which a 100 uA copy of the IBAL reference makes across a 3 kohm poly resistor.
A 200 ohm poly resistor terminates RF_IN to VSS (see RF_IN port below). The
drains carry 80 ohm poly loads to VSS, so the drains and every QAF node sit at
0.37 to 0.47 V over corners. The QTRIM switches get at least 1.24 V of gate
drive at ss_hot, 1.71 V, from this low level. The 80 ohm loads are six times
the QAF's input, so nearly all of the signal current goes into the QAF.

The QAF has two series chains between the inputs. The first runs INP to QP
through C, then QP to IN through 2R, then IN to INN through the coil. The
second is its mirror image from INN (QN, IP). QP therefore sees C to INP and
2R plus L to INN, and IP sees L to INP and 2R plus C to INN. With open outputs
this gives

  H_Q = (s^2 LC + 2RCs - 1) / (s^2 LC + 2RCs + 1)
  H_I = (1 + 2RCs - s^2 LC) / (s^2 LC + 2RCs + 1)

so at w0 the outputs are 1 + jQ and 1 - jQ. Q+ leads I+ by 2 atan(Q) with
Q = sqrt(L/C)/R, and both gain 3 dB at Q = 1. Each chain is 2R at resonance,
so the inputs see 2R/4, about 13 ohm, per side. The coils are ideal 1.59 nH
with 3.06 ohm in series (Q = 8 at 2.45 GHz).

QTRIM
-----

Each 2R is a 73.3 ohm base resistor in parallel with four binary branches of
1037, 519, 259 and 130 ohm. Every branch is two poly halves around an NMOS
switch of 12.8, 25.6, 51.2 or 102.4 um, and its poly is cut back by the
switch's tt on-resistance. The effective 2R is 1/(1/73.3 + q/1037) ohm, from
+38% at q = 0 to -33% at q = 15 against 53 ohm. A higher q lowers R, raises Q
and raises the Q-I phase, by about 3.5 deg a step near q = 0 and 2 deg near
q = 15.

The production trim picks q at 1.8 V and 25 C from the step between states 0
and 4 at the output, and the part keeps it at every other supply and
temperature. The pick follows the poly and MIM corner and hardly the
transistors: q = 3 with low passives, 7 with nominal ones and 11 or 12 with
high ones, at every process corner and crossing (qaf_qtrim bench, schematic).
That leaves three codes on each side. The wiring of the drawn core adds load at
the QAF outputs, which lowers the phase and moves every pick up.

The switches are 9% of their branch at ss, 1.71 V, -40 C and 13% at ss,
1.71 V, 85 C.

The first cut's range (77.5 ohm base, 1100 ohm branches) picked q = 15 in the
trim bench at ss_cold and ss_hot, with no code to spare, and 5 at ff_hot. The
block bench had shown 7 and 10 at ss for three reasons:

* Its ss rows used nominal poly and MIM, where the sign-off corners ss_cold and
  ss_hot have both high. Its hh rows (tt devices, high passives) already
  picked 14 and 15.
* It searched at the corner's supply and temperature, while the production
  search runs at 1.8 V and 25 C. The QAF's phase falls by 0.055 deg/K (code 8,
  tt, -40 to 85 C), almost all of it from the poly's temperature coefficient,
  so a search at -40 C lands one to two codes below one at 25 C.
* The production search reads the 0-to-4 step at the output, which the idle
  path's coupling (VGA, Gilbert core and bias DAC, section Gilbert core) cut
  by about 4 deg at tt and more at ss. With that coupling taken out of the
  step (a working copy with the idle quad fully on, first cut's core and QAF,
  schematic) the same trim bench picked 12 instead of 15 at ss_hot.

The copy of the VGA input in the old deck was not far off. Run again with the
first cut's QAF and core and today's balun, the old deck picks 11 at ss_cold
and 15 at ss_hot, and the macro in state 2 gives about 0.5 deg less phase than
the copy at ss_hot at every code. The production search in the new deck also
picks 15 there, as the trim bench did (qaf_qtrim bench, old and new deck,
schematic).

The qaf_qtrim bench (benches/blocks/qaf_qtrim.sp) runs the QAF inside
frovec_core, so its source, loads and decoder are the macro's own. It sweeps q
at the corner with the macro in state 2, where both VGA inputs conduct, and
prints the code nearest 90 deg and its phase for the rows qaf_quadrature_low
and qaf_quadrature_high. It then repeats the production search at 1.8 V and
25 C on the 0-to-4 step and prints the code and the codes left on its nearer
side (row qtrim_margin, at least 2).

Temperature drift
-----------------

The code found at 25 C is kept at -40 C and 85 C, so the QAF's drift of
0.055 deg/K becomes a quadrature error of about 3.6 deg at either end, on top
of up to half a step of quantisation. At ss_hot this is the largest single term
of the phase error after trim. With the previous core sizes the trim picked
q = 11 at ss, 0.9 deg below quadrature at 25 C, and at ss_hot state 4 sat
4.8 deg below 90 deg for an RMS error of 5.0 deg, against 0.8 deg at tt (trim
bench, schematic). With the present sizes the pick is q = 12, 0.5 deg above,
and the error at ss_hot is 4.1 deg, and 3.3 to 4.8 deg over ten mismatch
samples. The margin to the 5 deg we aim for on the schematic therefore rests
partly on which way the quantisation falls.

With the poly resistors of the QAF replaced by ideal resistors of the same
value, as a probe only, the drift from -40 C to 85 C fell from 6.9 deg to
0.8 deg (code 8, tt, the first cut's block deck). Every resistor of the kit has
a positive coefficient except res_xhigh_po, and ngspice leaves that one flat
(73.5 kohm at -40, 25 and 85 C for w 0.35 um, l 10 um, tt), so the drift
can't be cancelled inside the QAF with devices we can simulate.

Results
-------

The balun_qaf bench (benches/blocks/balun_qaf_ac.sp) loads the QAF with the
macro's own VGA, output buffer and bias DAC in state 2, where both input pairs
conduct, with QTRIM at 8 and TRIM at 0. Figures are from the schematic (signoff
sim of the balun_qaf bench). The corners are those of the sign-off
configuration (ss with high poly and MIM, ff with low).

=========================  ======  =======  ======  ======  ==============
figure                     tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
=========================  ======  =======  ======  ======  ==============
balun current (mA)         9.71    8.77     9.59    10.38   9.93
QAF DC level (V)           0.388   0.382    0.467   0.382   0.366
tail VSD - VDSAT (V)       0.41    0.17     0.29    0.68    0.52
pair VSD - VDSAT (V)       0.59    0.80     0.49    0.36    0.36
input, half diff. (ohm)    13.4    14.5     16.2    12.5    12.5
gain to I, 2.45 GHz (dB)   -3.59   -2.14    -3.54   -5.09   -5.30
gain to Q, 2.45 GHz (dB)   -3.98   -2.62    -4.18   -5.40   -5.64
Q-I, 2.45 GHz (deg)        89.6    81.8     75.0    97.3    97.1
=========================  ======  =======  ======  ======  ==============

Gains change by less than 0.08 dB across 2.40 to 2.50 GHz. The per-side ratio
V/I at each input differs from the half-differential figure, because the
single-ended drive leaves a common-mode part that the chains do not load. The
Q-I phase is untrimmed here, at QTRIM 8.

Deck benches/blocks/qaf_qtrim.sp, schematic. The corner columns give the code
nearest 90 deg at the corner's own supply and temperature, its phase and the
phase at q = 0 and q = 15, all with the macro in state 2. The last two give the
code the production search picks at 1.8 V and 25 C and the codes left on its
nearer side.

=========================  ====  ===========  ==============  ==========  ======
corner                     code  phase (deg)  q=0 to q=15     production  margin
=========================  ====  ===========  ==============  ==========  ======
tt                         7     90.75        68.8 to 108.6   7           7
ss_cold                    10    90.41        61.7 to 101.0   12          3
ss_hot                     13    89.66        56.2 to 93.6    12          3
ff_hot                     4     89.82        76.1 to 115.6   3           3
ss_cold_rclow              2     89.43        82.2 to 120.8   3           3
ss_hot_rclow               4     89.24        76.1 to 114.3   3           3
ff_hot_1v71                4     89.70        76.2 to 115.3   3           3
ff_cold                    2     89.86        82.2 to 122.2   3           3
ff_hot_rchigh              13    90.37        55.1 to 94.5    11          4
ff_hot_1v71_rchigh         13    90.15        55.5 to 94.2    11          4
sf_cold                    6     91.42        71.5 to 112.1   7           7
sf_hot                     8     90.02        65.5 to 105.5   7           7
fs_cold                    6     91.35        71.9 to 111.8   7           7
fs_hot                     8     89.97        66.0 to 105.2   7           7
=========================  ====  ===========  ==============  ==========  ======

The corners are those of the sign-off configuration and of the crossed corners
(benches/crossed_corners.toml). ss_cold and ss_hot have high poly and MIM,
ff_hot low, and the crossings name theirs.

Deck benches/blocks/balun_pd.sp at ff, 1.89 V, 85 C: 10.49 mA active and
0.10 uA in power-down, with VB at VSS.

RF_IN port
----------

Without a termination the real part of the RF_IN impedance was negative from
about 1.1 to 6.3 GHz, -7.3 ohm at 2.5 GHz at tt in state 0 (whole-macro AC
session on the schematic), so S11 was above 0 dB. The port was stable on a
clean 50 ohm source, but a source with less than about 7 ohm of resistance
and an inductive reactance that cancels the port's could oscillate with it.

The cause is the pair itself. The driven device's source, the tail node,
follows its gate by about 0.35 at 2.45 GHz, and the tail node is loaded by the
other device's 1/gm in parallel with the tail capacitance (the 1.2 mm tail's
drain, both sources and the pair's n-well). A source follower into a
capacitive load has an input resistance of about -gm / (w^2 Cgs Ctail). Holding
the tail at AC ground with a 1 nF capacitor, as a probe only, made the real
part positive at every frequency and left the differential gain unchanged, so
the feedback through Cgd into the QAF is not what drives it.

A 200 ohm poly resistor from RF_IN to VSS fixes it. Its 5 mS is about four
times the largest negative conductance of the pair (about 1.3 mS, ss_cold).
The gain is taken against the RF_IN pin voltage, so the resistor costs no
gain, and it brings S11 from +0.4 dB to about -2.8 dB at tt. It does add its
noise at the input. The ports bench (benches/blocks/ports_ac.sp) holds the least real part
from 0.1 to 10 GHz above 1 ohm at every corner (row rf_in_passive).

==================================  ======  =======  ======  ======  ==============
figure (ports bench, schematic)     tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
==================================  ======  =======  ======  ======  ==============
least Re Zin, 0.1 to 10 GHz (ohm)   4.3     4.1      4.4     4.5     4.5
Zin at 2.45 GHz (ohm)               27-73j  23-74j   21-76j  30-71j  30-71j
S11 at 2.45 GHz (dB)                -2.8    -2.4     -2.1    -3.3    -3.3
==================================  ======  =======  ======  ======  ==============

The least real part falls at 10 GHz, where the series reactance is small. As a
parallel conductance the port is at least 3.7 mS above zero from 0.1 to
10 GHz at tt, ss_cold and ff_cold (whole-macro AC session, schematic).

Gain below the band
-------------------

Signals well below the band get about 12 dB more gain than signals in it: in
state 0 at tt the gain is +16.6 dB at 83 MHz against +4.1 dB at 2.45 GHz. The
cause is the QAF's input impedance. Near 2.45 GHz each chain is 2R at
resonance and the two chains load each balun output with about 13 ohm. Far
below resonance the 2.66 pF capacitors block both chains, so the balun's
80 ohm loads alone set its gain, about 6 times the in-band load. The VGA's
coupling capacitors and the balun's input capacitor only roll the gain off
below about 50 MHz. The plot shows the gain over the RF_IN pin voltage and S11
from 10 MHz to 10 GHz (ports bench, tt, schematic).

.. image:: ../plots/ports_wideband.png

A cheap fix would need a high-pass corner near 500 MHz at the balun's gates or
the VGA's, which takes bias resistors of 100 to 200 ohm on nodes that are biased
through kilohms to keep the wake-up short. We have left the circuit as it is,
and a receiver would get that rejection from its band filter.

Misses and open points
----------------------

Gain. The balun and QAF give -3.6 dB at tt and -5.3 dB at ff, 1.71 V, 85 C,
against the -1.5 dB of the first budget. A pair driven on one gate puts only
gm/2 of its signal current into each side, here gm is 54 mS at 4.9 mA per
device at tt, and the pair's own output conductance (about 7 mS at ff) takes
a share beside the QAF's 13 ohm input. A common-gate plus common-source balun
would gain about 6 dB, but the block must stay a resistively loaded
differential pair. The rest of the macro makes up the difference (Integration
of the macro, section Gain at ff and 1.71 V).

QTRIM reach. Every corner and crossing keeps at least three codes on each side
of the production pick. The QAF's temperature drift stays (section Temperature
drift).

Kit width limit. The kit's pfet_01v8 model has no bin above 1000 um total
width ("could not find a valid modelname"). The 1200 um tail is therefore two
600 um instances.

Mirror ratio. At 1/200 the tail gave 9.0 mA at tt, because the diode sits at
a higher VSD than the tail. The diode is 1/222 of the tail, for 10.1 mA.

Not run. Mismatch runs of the balun_qaf bench were not done. The wake-up of
the bias RC nets is covered by the wakeup bench of the whole macro.

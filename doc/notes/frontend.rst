Balun and QAF
=============

Design
------

The balun is a PMOS differential pair (1280 um, L 0.15 um) on a 10 mA tail.
RF_IN reaches one gate through a 10 pF MIM cap, and the other gate is held at
AC ground by a second 10 pF cap. Both gates are biased at VB (about 0.3 V),
which a 25 uA copy of the IBAL reference makes across an 11.7 kohm poly resistor.
A 200 ohm poly resistor in series with a 5 pF MIM cap terminates RF_IN to VSS
(section RF_IN port), and a 200 pF NMOS capacitor holds the tail node at AC
ground (section Supply rejection). The drains carry 80 ohm poly loads to VSS,
so the drains and every QAF node sit at 0.37 to 0.47 V over corners. The QTRIM
switches get at least 1.24 V of gate drive at ss_hot, 1.71 V, from this low
level. The 80 ohm loads are six times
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
conduct, with QTRIM at 8 and TRIM at 0. Figures are from signoff sim of the
balun_qaf bench with the tail capacitor in, on the schematic balun and QAF with
the extracted core. The corners are those of the sign-off configuration (ss
with high poly and MIM, ff with low).

=========================  ======  =======  ======  ======  ==============
figure                     tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
=========================  ======  =======  ======  ======  ==============
balun current (mA)         9.71    8.77     9.59    10.38   9.93
QAF DC level (V)           0.388   0.382    0.467   0.382   0.366
tail VSD - VDSAT (V)       0.41    0.17     0.29    0.68    0.52
pair VSD - VDSAT (V)       0.59    0.80     0.49    0.36    0.36
input, half diff. (ohm)    12.7    13.7     15.3    11.8    11.9
gain to I, 2.45 GHz (dB)   -3.75   -2.35    -3.78   -5.21   -5.42
gain to Q, 2.45 GHz (dB)   -4.14   -2.81    -4.38   -5.52   -5.75
Q-I, 2.45 GHz (deg)        93.4    85.7     78.7    100.9   100.7
=========================  ======  =======  ======  ======  ==============

The same bench on the balun without the tail capacitor gave the same figures
within 0.01 dB, 0.01 ohm and 0.02 deg. Gains change by less than 0.08 dB
across 2.40 to 2.50 GHz. The per-side ratio V/I at each input differs from the
half-differential figure, because the single-ended drive leaves a common-mode
part that the chains do not load. With TAIL at AC ground that part is larger,
since the driven device now carries the whole signal current and the other
none. Over the corners the ratio at INP went from 10 to 14 ohm to 36 to
46 ohm, and at INN from 15 to 18 ohm to 30 to 31 ohm. The Q-I phase
is untrimmed here, at QTRIM 8.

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

Deck benches/blocks/balun_pd.sp at ff, 1.89 V, 85 C: 10.52 mA active and
0.20 uA in power-down 190 ns after EN falls (0.16 uA without the tail
capacitor), with VB at VSS. TAIL now discharges more slowly, so the figure is
still falling when the deck reads it.

RF_IN port
----------

The first cut had no termination, and the real part of the RF_IN impedance was
negative from about 1.1 to 6.3 GHz, -7.3 ohm at 2.5 GHz at tt in state 0
(whole-macro AC session on the schematic), so S11 was above 0 dB. A source
with less than about 7 ohm of resistance and an inductive reactance that
cancels the port's could have oscillated with it. The cause was the pair. The
driven device's source, the tail node, followed its gate by about 0.35 at
2.45 GHz, and the tail node was loaded by the other device's 1/gm in parallel
with the tail capacitance. A source follower into a capacitive load has an
input resistance of about -gm / (w^2 Cgs Ctail). A 200 ohm poly resistor from
RF_IN to VSS fixed it, with 5 mS against at most about 1.3 mS of negative
conductance (ss_cold).

The tail capacitor of section Supply rejection has since made Ctail about
200 pF, and the negative part is gone. With the shunt's MIM shrunk to a few fF,
as a probe only, the port's conductance stayed positive from 0.1 to 10 GHz
(least 0.06 mS near 0.2 GHz at ss_cold, ports bench), but its real part fell
to 1.2 ohm, close to the 1 ohm of row rf_in_passive. The shunt therefore stays.
The gain is taken against the RF_IN pin voltage, so the shunt costs no gain. It
does add its noise at the input.

The shunt went straight to VSS at first, which gave the pin a DC path: with
the source at 0.9 V behind 50 ohm the pin sank 3.6 mA (5.0 mS), and a driver
holding the pin itself at 0.9 V would sink 4.5 mA. A 5 pF MIM cap now sits in
series with the 200 ohm. Its corner with the resistor is 160 MHz, below the
range where the shunt is needed, and the pin has no DC path left in the model.
The ports bench holds the source at 0.9 V in an operating point and prints the
pin current (rf_in_dc_ua) and conductance (rf_in_dc_conductance_us). MIM
leakage is not modelled.

======================================  ======  =======  ======  ======  ==============
figure (ports bench, extracted core)    tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
======================================  ======  =======  ======  ======  ==============
least Re Zin, 0.1 to 10 GHz (ohm)       2.61    2.55     2.66    2.55    2.57
Zin at 2.45 GHz (ohm)                   15-49j  13-49j   14-51j  16-50j  16-50j
S11 at 2.45 GHz (dB)                    -2.6    -2.4     -2.3    -2.8    -2.8
RF_IN current, source at 0.9 V (uA)     0       0        0       0       0
======================================  ======  =======  ======  ======  ==============

The least real part falls at 10 GHz, where the series reactance is small. It
was 4.1 to 4.4 ohm before the tail capacitor (same bench, previous balun),
because the driven gate then looked into a source that followed it. Now its
Cgs goes to an AC ground, which adds about 0.4 pF at the pin (1.2 pF against
0.8 pF at 2.45 GHz). As a parallel conductance the port is at least 1.5 mS
above zero from 0.1 to 10 GHz at tt and ss_cold, least at 0.1 GHz where the
5 pF starts to part the shunt from the pin.

Supply rejection
----------------

Ripple on VDD at 2.45 GHz reached the differential output at -16.7 dB at tt
and -13.3 dB at ss_cold (trim bench, worst state, previous balun, extracted
core), about 20 dB below the signal referred to the input. Nearly all of it
came through the balun. The tail's drain junction (to its n-well on VDD), its
gate-drain capacitance and its output conductance push ripple current into
TAIL, and TAIL, loaded only by the pair's sources, followed VDD by about
0.15 V/V. The two gates follow TAIL through their Cgs by different amounts.
The RF gate sits behind the 50 ohm source and the 200 ohm shunt and followed by
0.09 V per volt of VDD, while the other gate, behind 10 pF alone, followed by
0.02 (tt, state 0). The difference drives the pair like a signal of about
0.07 V against 0.92 V for a volt at RF_IN, about the -21 dB seen at the output
against the signal. In the schematic nothing else turns common-mode ripple into
a differential one. With the balun on a quiet supply and both of its gates held
by 1 nF (a probe with the signal path cut, ss_cold) the output saw -122 dB.

We looked at three ways out:

* Giving the AC-ground gate the RF gate's termination makes both gates follow
  TAIL alike, but it also makes that gate follow the signal at TAIL and costs
  0.4 to 1.1 dB of gain at ff, 1.71 V, 85 C. Not taken.
* A quiet tail supply (RC filter or cascode) has no room at ss_cold, 1.71 V,
  where the tail has 0.17 V above VDSAT, and it would not be enough. With the
  whole balun on an ideal quiet supply (probe, ss_cold, state 0) the output
  still saw -30.3 dB, -28.9 dB with the schematic core. The VGA gates and the
  QTRIM switches, driven from lines that follow VDD, put common-mode ripple on
  the balun's drains, and that reaches TAIL through the pair and is converted
  the same way.
* Holding TAIL at AC ground with a capacitor to VSS takes the ripple current
  from both sides and leaves the gates nothing to follow. This is what we
  built.

With ideal capacitors at TAIL, state 0 at ss_cold (extracted core) gave
-34.6 dB for 100 pF, -36.5 dB for 150 pF, -37.7 dB for 200 pF, -39.0 dB for
300 pF and -41.3 dB for 1 nF. We took about 200 pF as an NMOS capacitor of
26 x 1000 um at L 1 um (26,000 um2 of gate), which gives 200 to 210 pF with
TAIL at 0.90 V (ff_hot) to 1.31 V (ss_cold). It costs no headroom. The pair
now works as two common-source devices. Its differential drive is unchanged,
so the gains moved by less than 0.01 dB (section Results), and IIP3 stayed at
0.19 dBm (iip3 bench, tt). The common-mode signal current it now adds at the
QAF input could turn differential through mismatch further on, so we compared
the same ten parts at ss_hot with an ideal 205 pF at TAIL standing in for the
NMOS capacitor (trim bench, --samples 10 --seed 1). The phase error after trim
went from 3.59 to 4.92 deg (mean 4.05) to 3.12 to 4.73 deg (mean 4.04). Single
parts moved by up to 0.7 deg either way, with no trend. The model bench's
agreement at ss_hot went from 0.43 to 0.47 deg.

The trim bench measures the figure after the trimmed sweep, at the corner's
supply and temperature with the codes it found. The RF source's AC magnitude
goes to 0 and VDD's to 1, and V(OUTP) - V(OUTN) at 2.45 GHz is taken in all
16 states. The bench prints the worst as supply_gain_db and its state as
supply_gain_state (row supply_rejection, every corner and mismatch sample).

================================  ======  =======  ======  ======  ==============
supply gain, worst state (dB)     tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
================================  ======  =======  ======  ======  ==============
previous balun                    -16.7   -13.3    -17.0   -20.3   -20.8
tail capacitor                    -41.9   -38.2    -41.4   -47.7   -48.0
tail capacitor, worst sample      -36.0   -31.9    -30.9   -36.1   not run
average gain, previous (dB)       2.74    5.44     1.68    -0.35   -1.00
average gain, tail capacitor      2.74    5.44     1.68    -0.35   -1.00
================================  ======  =======  ======  ======  ==============

Figures from signoff sim of the trim bench, extracted core. The worst sample
is the worst of ten (--samples 10 --seed 1). The previous balun's worst state
was 12 at every corner, and the new one's nominal worst is state 0.

With mismatch the figure lands 6 to 12 dB above the nominal part, and the
balun is no longer the main path. In five ss_hot samples (seeds 20001 to
20005, trim codes held at the nominal part's, short decks of our own) putting
only the VGA's two load resistors on a quiet supply improved the worst state
by 4.9 to 6.6 dB, and putting the whole balun on a quiet supply by 1.1 to
1.4 dB. The load nodes follow VDD by about 0.45 V/V, and mismatch in the VGA
turns part of that into a differential signal. The decoder's outputs, which
follow VDD onto the quad and QTRIM switch gates, come next (2.3 dB in one
sample). Over 30 samples run this way (seeds 20001 to 20030) the worst state
gave a mean of -32.4 dB, a standard deviation of 1.6 dB and a worst of
-30.4 dB at ss_hot, and -35.8 dB, 1.7 dB and -31.4 dB at ss_cold. The row
holds in every sample run, but at ss_hot a typical part has about 2 dB to
spare, set by the VGA load.

The bench's IREF mirror sits on VDD while its reference leg has a supply of its
own. Driving that supply with VDD as well changed the figure by less than
0.1 dB (tt with the previous balun, ss_cold with the capacitor, nominal).

The capacitor charges through the tail at wake-up. The wakeup bench gave
81.22 ns at ss_cold (state 3, TRIM -8) against 79.59 ns without it, and
72.65 ns at ss_hot against 81.22 ns. The pd bench at ff_hot gave 3.47 uA
against 3.45 uA.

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

Gain. The balun and QAF give -3.8 dB at tt and -5.4 dB at ff, 1.71 V, 85 C,
against the -1.5 dB of the first budget. A pair driven on one gate gives a
differential current of only gm/2 times the input, here gm is 54 mS at 4.9 mA per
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

Supply rejection margin. Row supply_rejection holds at every corner and in
every sample run, with 0.9 dB to spare in the worst ss_hot sample. What is
left comes mostly from the VGA load following VDD (section Supply rejection),
which a larger tail capacitor can't reach. Doubling it to 400 pF moved the
worst ss_cold sample only from -31.9 to -33.0 dB.

Tail capacitor area. The NMOS capacitor is about 26,000 um2 of gate, more than
the pair and the three MIM caps together, and the drawn balun must find room
for it next to the pair, with short wide runs to TAIL.

Samples across netlists. A mismatch sample is not the same part in two
netlists, because adding a kit device changes the draws of the other devices
under the same seed. At ss_cold with seed 10010 the gain of state 4 was
6.81 dB with the previous balun, 6.86 dB with an ideal 200 pF at TAIL (which
draws nothing) and 6.33 dB with the NMOS capacitor in its place. A change is
therefore judged on the spread over samples, or on the same netlist with an
ideal part standing in, never sample by sample.

Not run. Mismatch runs of the balun_qaf bench were not done. The wake-up of
the bias RC nets is covered by the wakeup bench of the whole macro. The supply
figure at ff_hot, 1.71 V was run on the nominal part only, and the wakeup bench
with the tail capacitor at ss_cold and ss_hot only.

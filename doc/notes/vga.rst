VGA, Gilbert core and bias DAC
==============================

Gilbert core
------------

Each path is an NMOS pair (160 um, L 0.15 um) under a quad of 48 um low-VT switches whose on
devices run saturated with the gate at VDD. Polarity positive (SI = 1) means the differential
output is in phase with the differential gate voltage at low frequency. The tails are
self-biased cascode mirrors of 12 um units (32 um low-VT cascode units), one unit in and 32 out, so
IDAC_I and IDAC_Q of 10 to 160 uA give 0.32 to 5.12 mA. A high-poly resistor between the
cascode gate (the IDAC pin) and the bottom gate line sets the bottom devices' VDS, which is
equal on both sides of the mirror. ENB pulls both gate lines of each mirror to VSS.

The quad's source, and with it the pair's drain, sits one quad VGS below VDD. With regular-VT
quads the pair kept only 61 mV over VDSAT at ss_hot and 16 units, close enough to the triode
edge to cost gain. The low-VT quads leave the pair at least 134 mV and themselves at least
143 mV in every split at ss_hot (operating point of the gilbert_phase circuit, schematic).

A path with no tail current (Q in states 0 and 8, I in states 4 and 12) takes the polarity of
the other path, so state k + 8 is the exact negative of state k. Its pair is off, but Cgd and
the neutralising caps still couple its gate signal into its drains, and the on half of its quad
passes that current to the load. In the first cut the idle path kept positive polarity, so the
coupled part added to +I in state 0 and to -I in state 8. The axis gains were 1.30 dB in state
0 and 2.00 dB in state 8, and states 8 and 12 sat at 175.8 and 271.2 deg (make typ, first cut,
schematic). That is a vector of about 5% of the axis at a fixed sign, which no trim removes,
and it also bent the 0-to-4 step that the QTRIM search reads. With the polarity rule the
coupled part is the same share of each axis vector in all four axis states.

Driving both halves of the idle quad on (SI = SIB = 1) was tried as well. It sends the coupled
current to both outputs as common mode, and with the first cut's bleed it removed the error
completely. With a larger bleed, though, the idle quad carries up to 1 mA, its source is a
virtual ground for the differential signal, and both of its devices' output conductance then
load the outputs in the axis states only. On a working copy of the cells with four bleed units
the axis states lost 0.5 dB against the mixed ones and the trim bench gave 5.3 deg at tt,
against 1.2 deg with the polarity rule.

Path phase
----------

The path phase is the phase of one path's output against RF_IN while its tail current goes
from 2 to 16 units and the other path takes the rest. The mixed states run a path at 4, 8 or
12 units and the axis states at 16, so any spread in between is phase error that neither trim
removes.

Two effects set it. The quad source node carries about 250 fF (neutralising cap, the pair's Cgd
and drain junction, the quad's Cgs and source junction, the bleed's drain) behind the quad's
1/gm, a lag of about 15 deg at 16 units that grows as the current falls. Against it, the
neutralising cap from each drain to the opposite gate is larger than Cgd, so the pair's drain
current leads by about atan(w (Cn - Cgd) / gm), which grows as the pair's gm falls. The first
cut balanced the two with a constant bleed (one unit of each gate line at every quad source,
IDAC_I + IDAC_Q in every state) and 10 x 10 um caps. That left a lag that grew steadily from
16 down to 4 units, 4.1 deg at tt and 5.5 deg at ss_hot.

The bleed now comes from the other path's gate line, 2.5 units at each quad source. A quad
carries its own tail current plus 2.5 times the other path's DAC current, so its gm stays up
when its own share is small, and the strong path at 16 units has no bleed at all. The bleed
summed over both paths is the same in every state, so the load's bias does not move between
states. With it the neutralising caps shrink to 7.9 x 7.9 um. Larger caps push the 2-unit
point ahead of the rest and smaller ones leave it behind, so the spread is set by the 2-unit
point at one end and by the slope from 12 to 16 units at ss_hot at the other.

The bleed devices run at about 1.5 times their nominal current because of their VDS. Four
units per quad source flattened the path phase a little more (2.7 deg at ss_hot), but the
0.5 mA a side it added over the first cut lowered the outputs by about 75 mV and left the
buffer's cascode sinks 12 mV over VDSAT at ss_hot (headroom bench, drawn core extracted). With 2.5 units
the extra current is about 0.14 mA a side and the least margin of the macro stays at 56 mV.

==========================================  ========  ========  ========  ========
gilbert_phase bench, schematic              tt        ss_cold   ss_hot    ff_hot
==========================================  ========  ========  ========  ========
spread, 2 to 16 units, first cut (deg)      4.11      4.40      5.47      3.37
spread, 2 to 16 units (deg)                 2.20      2.56      2.62      1.99
phase at 4 units (deg)                      -1.08     -1.13     -2.57     -1.00
phase at 8 units (deg)                      -0.91     -1.02     -2.10     -0.90
phase at 12 units (deg)                     -0.40     -0.51     -1.18     -0.42
axis gain, first cut (dB)                   9.36      10.78     8.15      7.29
axis gain (dB)                              10.31     12.06     9.82      8.18
gain ratio, 4 to 12 units                   0.429     0.433     0.455     0.438
==========================================  ========  ========  ========  ========

Phases are against the 16-unit case. The axis gain is from the QAF's I output to the VGA's
output at 16 units, loaded by the buffer. The ratio is the weak path's gain over the strong
path's in the 22.5 deg states (A_SPLIT 4), against tan(22.5 deg) = 0.414.

The gilbert_phase bench (benches/blocks/gilbert_phase.sp) runs the core inside the VGA, behind
the balun and QAF from a 50 ohm source, with the bias DAC, the output buffer and the macro's
load. The DAC groups set n units on I and 16 - n on Q. Each split is run with the Q quad in both
polarities and the two responses are averaged, which leaves the I path alone while the QAF still
sees both VGA inputs loaded as in the macro. The first cut's bench drove the gates from ideal
sources at 1.35 V and loaded the core with a copy of the load (l 2.2 um), so its figures differ
from these. The first cut's core is in the table as run in the new bench, with the same version
of the other blocks.

On the crossed corners the 2-unit point moves with the MIM corner, because the phase advance
comes from a MIM cap while the lag it balances comes from transistor capacitance and gm. Fast transistors
with high poly and MIM are ahead at 2 units, slow ones with low poly and MIM lag at 3 and 4 units
(gilbert_phase bench, drawn core extracted, last ``make crossed`` run):

=====================================  ======  ===========================  =========
corner                                 spread  phase at 2, 4 and 8 units    axis gain
=====================================  ======  ===========================  =========
ss, low poly and MIM, 1.71 V, 85 C     3.85    -3.2, -3.7, -2.0             6.78 dB
ff, high poly and MIM, 1.89 V, 85 C    5.23    +4.5, +0.2, -0.8             7.84 dB
ff, high poly and MIM, 1.71 V, 85 C    4.75    +3.8, -0.2, -0.9             7.52 dB
=====================================  ======  ===========================  =========

The other seven crossings stay between 1.77 and 2.62 deg. The decoder never runs a path at
2 units, and from 4 to 16 units the spread at the two fast crossings is 0.97 and 0.95 deg, and
3.67 deg at the slow one. A neutralising cap that tracks the transistors rather than the MIM
would close this, but a MOS capacitor between a gate at VCM and a drain near 0.9 V sits near
threshold and varies with bias, so it was not tried. The RMS phase error after trim at these
three crossings is 4.30, 3.28 and 3.72 deg (trim bench, same run), so the spread costs accuracy
but not the specification's row.

The drawn core of earlier sizes (four bleed units, 7 x 7 um caps) gave 3.42 deg at ss_hot on
its extraction against 2.66 deg on its schematic, because the wiring adds about 55 fF at each
quad source (22.5 fF to the tail node, 11 fF to the other drain, 10 fF to VSS). Larger caps on
that extraction gave 3.15 deg (7.25 um) and 3.54 deg (7.5 um), and five or three bleed units in
place of four gave 3.29 and 3.93 deg, all at ss_hot with the sizes edited in the extracted
netlist. The present sizes (7.8 um caps, 30 um cross bleed, low-VT cascodes) are drawn, and
their extraction gives 2.38, 2.78, 2.62 and 2.10 deg at tt, ss_cold, ss_hot and ff_hot
(``signoff run signoff/gilbert_core.toml``, Drawn Gilbert core).

VGA
---

The load is one high-poly resistor a side (w 10 um, l 2.5 um, 2.2 um in the first cut).
The gates are AC-coupled from the QAF by 38 x 38 um MIM capacitors (about 2.9 pF) and biased
from VCM through 1.41 x 8.46 um high-poly resistors (19 um and 6.5 kohm in the first cut).
Integration of the macro (doc/notes/integration.rst) gives the reasons for these sizes.

Bias DAC
--------

IREF enters through a low-VT transmission gate into an 8/1 um NMOS diode. The gate sits above
the diode. Below it, power-down would leave the pin sinking 50 uA or the balun tail on, because
the diode's copies keep their sources on VSS. NMOS copies of the diode sink IBAL (4 to 1),
feed the self-biased PMOS cascode reference (1 to 1) and feed the IBUF mirror (1 to 2).

The 16 steered units are low-VT PMOS (6/0.6 um), because the standard PMOS needs about 1.4 V
of VGS for 10 uA at small W/L. Their low-VT cascodes are three times as wide (18/0.6 um). In
the self-biased cascode each source gets VSG_s + I R - VSG_c of VSD, so a low cascode VGS lifts
every source, while the cascode keeps about pcas + VT less its drain voltage whatever its width.
Each group switches to IDAC_Q for a 1 and to IDAC_I for a 0 through PMOS switches of 3 um per
unit. At ss_cold their sources sit near 1.2 V, little more than a threshold above VSS, and the
earlier switches of 1 um per unit took 0.25 V of the cascodes' room there.

The trim uses two equal binary sets of 1/8-scale units. Set a goes to the gaining path and set
b feeds an NMOS mirror that sinks the same current from the other path. A unit that is not
selected is left open.

IBUF sits only 0.44 V under VDD at ss_hot, which a source and a cascode at the DAC's density
can't share with 50 mV each. It has its own mirror instead, a 6/1 um low-VT PMOS diode on
25 uA and a 48.8/1 um output. The diode's VSD is 0.04 to 0.38 V off the output's over the
corners, and the 1 um channel keeps IBUF within 1.1% of the cascoded leg it replaced (operating
points in state 0 at the four corners and at ff, 1.71 V, drawn core extracted).

VCM sits 0.31 V under VDD at the ss corners, room for one device, so its leg is 25 uncascoded
units (250 uA) into the replica, an NMOS at the pair's axis-state density on a drop of high
poly and n-diffusion. The source runs at more VSD than the DAC's above ss, which adds current,
so VCM stays within 5 mV of the previous design at ss and sits 13 to 38 mV above it at tt and
ff (same operating points). It follows VDD by 0.34 V/V at ss_hot and 0.25 V/V at tt, against
0.41 and 0.20 V/V before.

In power-down VCM is held at VDD and the replica is opened at its foot. The lone low-VT source
then has no VSD to leak through, and at wake-up the replica pulls VCM down from above, which
settles sooner than charging the coupling caps from VSS (Integration of the macro, section
Active power across the supply).

The headroom bench holds every current source of the DAC to the 50 mV rule. A device counts
when it carries at least a fifth of its role's least on-current, so a trim unit at 1.25 uA
counts and one that is switched off does not. Least VDS - VDSAT in mV over the 16 states at
TRIM -8, 0 and +7 (signoff sim of the headroom bench at the four corners, drawn core extracted):

=====================  ======  =======  ======  ======  ==============
current source         tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
=====================  ======  =======  ======  ======  ==============
steered unit sources   128     163      144     82      75
steered unit cascodes  337     153      208     502     334
trim set a             336     148      226     509     346
trim set b             434     242      315     594     428
trim sink              460     488      388     374     369
IBAL sink              371     210      307     538     361
IBUF source            269     193      113     358     197
VCM source             249     168      101     333     192
reference sink         703     449      547     957     783
IBUF reference sink    763     570      631     956     779
=====================  ======  =======  ======  ======  ==============

The diodes (IREF, trim sink, IBUF mirror), the VCM replica and the PMOS reference are mirror
inputs and are not held to the rule. The PMOS reference can't be, because its source and
cascode share VSG_s - VDSAT_s - VDSAT_c between them. At ff_hot that is 67 mV, 59 mV on the
source and 8 mV on the cascode (operating point in state 0), against -29 and +19 mV before.

The IREF pin voltage is printed by the same bench. It is the same in every state:

=======================  ======  =======  ======  ======  ==============
IREF pin                 tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
=======================  ======  =======  ======  ======  ==============
pin voltage (V)          0.826   0.919    0.845   0.788   0.792
left to the source (V)   0.974   0.791    0.865   1.102   0.918
=======================  ======  =======  ======  ======  ==============

Results
-------

These figures are from the first cut of the block, before the changes described in
Integration of the macro (doc/notes/integration.rst).

All figures are from the schematic. Corners are tt (1.8 V, 25 C), ss_cold (ss, res and cap
high, 1.71 V, -40 C), ss_hot (same at 85 C) and ff_hot (ff, res and cap low, 1.89 V, 85 C).

=============================================  ==========  =======  =======  =======  =======
figure                                         deck        tt       ss_cold  ss_hot   ff_hot
=============================================  ==========  =======  =======  =======  =======
path phase spread, 2 to 16 units (deg)         gilbert     1.87     2.18     n/r      2.33
axis gain, gate to output differential (dB)    gilbert     6.06     7.70     n/r      3.92
gain ratio a = 3 (weak/strong)                 gilbert     0.370    0.390    n/r      0.371
gain ratio a = 4                               gilbert     0.483    0.506    n/r      0.482
min quad VDS - VDSAT, n_Q 0/4/8/16 (V)         vga_op      0.455    0.525    0.401    n/r
min pair VDS - VDSAT (V)                       vga_op      0.264    0.159    0.098    n/r
min tail cascode VDS - VDSAT (V)               vga_op      0.073    0.083    0.049    n/r
min tail bottom VDS - VDSAT (V)                vga_op      0.028    0.030    0.016    n/r
max load drop (V)                              vga_op      0.350    0.344    0.382    n/r
VCM (V)                                        vga_op      1.344    1.394    1.393    1.280
IDAC_I + IDAC_Q, every code (uA)               bias_dac    159.2    n/r      n/r      173.0
power-down current (uA)                        bias_dac    0.005    n/r      n/r      1.0
=============================================  ==========  =======  =======  =======  =======

The gilbert deck holds the gates at an ideal 1.35 V. The vga_op deck takes VCM from bias_dac
and drives the inputs from 20 ohm at 0.4 V. n/r means not run.

Open points
-----------

- The tail bottom devices sit at VDS about equal to VDSAT on the weak path (n_Q = 4) at
  every corner, 16 to 30 mV above it against the 50 mV rule. It is the price of the
  self-biased cascode over an 8 to 1 current range. The ratio still holds because both
  bottom devices see the same VDS, but the rule is not met.
- The tail cascode margin is 49 mV at ss_hot on an axis state, 1 mV short of the rule.
- At ff_hot the DAC sum is 173 uA and the axis gain falls to 3.9 dB.
- The trim step is about 1.15 uA against 1.25 uA.
- The gate line wake-up figures (about 14 ns on the bottom line and 19 ns on the cascode
  line at 20 uA) are hand estimates from device capacitance, not a transient.

Tail mirror at the ends of the trim
-----------------------------------

The trim takes the weak path from 40 uA down to 30 uA (state 3 at TRIM -8) and 31.25 uA (state 1
at TRIM +7). Once the headroom bench walked TRIM -8, 0 and +7, the bottom device of the weak
path's mirror read 42.9 mV over VDSAT at ss_hot, against 53 mV at TRIM 0 (headroom bench,
schematic). In the self-biased cascode that device gets VGS_bottom + I R - VGS_cascode, and the
resistor carries the DAC current, so one resistor has to serve 30 uA and 160 uA.

* Attempt 1: the bias resistor 20% longer. The weak path gained, but the cascode of the strong
  path at 160 uA fell to 35 mV at ss_hot. A linear drop has no window across 30 to 160 uA there.
* Attempt 2: cascode units 1.5 times as wide (48 um, two 24 um fingers) with the resistor as it
  was. A lower cascode VGS lifts the bottom devices at every current, while the cascode's own
  VDSAT falls about as much as its VDS, so its margin holds. The least margin became 59 mV at
  ss_hot (headroom bench, schematic). It was not kept, because the larger gate load on IDAC_I
  and IDAC_Q slowed a path that starts from no current. In the function bench at ss_hot the
  step from state 0 to 1, read 29 to 49 ns after the switch, came to 11.8 deg on the schematic
  and 7.9 deg with the core extracted, against 17.5 deg settled and 11.25 deg allowed, so the
  function row read 15 states there (make corners, drawn core extracted).
* Attempt 3: low-VT cascode units at the first cut's 32 um, and a bias resistor of about two
  squares (2.85 x 5.66 um) instead of 4.8. The low-VT cascode's VGS sits about 0.1 V under the
  bottom device's at every current, so the bottom devices keep their VDS without much drop in
  the resistor, and the short resistor leaves the cascodes their VDS at 160 uA. The gate load is
  that of the first cut. The least margin is 63 mV at ss_hot and 76 to 100 mV at the other
  corners and at ff, 1.71 V, and 54 mV at worst over the crossed corners (headroom bench over
  all 16 states at TRIM -8, 0 and +7, drawn core extracted). The neutralising caps were then
  set to 7.8 um for the extracted core (Drawn Gilbert core, section Results).

Drawn Gilbert core
==================

gilbert_core is drawn by one Magic script, layout/gilbert_core.tcl, which places the kit's device
generators (sky130_fd_pr nfet_01v8, nfet_01v8_lvt, cap_mim_m3_1 and res_high_po) and draws every
wire itself. The cell measures 70.9 x 119.4 um (8465 um2). The picture below is written from the
built GDS by ``make layout-png`` (tools/layout_png.py).

.. image:: ../plots/gilbert_core_layout.png
   :width: 60%

Floor plan
----------

The cell is symmetric about its vertical centre line. From the bottom up it holds:

* the two bias resistors and the four power-down switches, with the bias pins on the bottom edge,
* the bottom devices of both tail mirrors, two rows of 12 um units (rows A and B),
* the cascode devices of both mirrors, two rows of 32 um low-VT units with two fingers each (rows C and D),
* the two Gilbert cells, I on the left and Q on the right. Each has its input pair at the bottom,
  its quad above the pair next to the centre line, its bleed cell beside the quad, a channel of
  vertical runs outside the pair, and its two neutralising MIMs at the outer edge.

Substrate taps run across the array below row A, between rows B and C, between C and D (li only,
under the gate stubs) and above row D. A vertical tap runs up the centre line between the pairs and
between the quads, and another runs along the outer side of each bleed cell, so every diffusion
lies within the 15 um of the latch-up rule. All taps and sources are on VSS, the only ground.

The wiring keeps one direction per layer: m1 for the device stripes and gate stubs, m2 for
horizontal tracks over the devices and gate lines beside them, m3 for vertical runs, and m4 for the
MIM top plates. The mirror's runs in the left half carry the I nets and the right half mirrors them
with the Q nets.

=========================  ======  ===============================================
pin                        layer   place
=========================  ======  ===============================================
OUTP, OUTN                 m2      centre line, on the output tracks over the quads
SI, SQ                     m3      top edge, outside each quad (x = -10.17, +10.17 um)
SIB, SQB                   m3      top edge, next to the centre line (x = -0.9, +0.9 um)
IP, IN / QP, QN            m3      outer edge, on the MIM bottom plates
IDAC_I, IDAC_Q             m3      bottom edge, at -3.4 and +3.4 um
ENB                        m2      bottom edge, centre
ENA, VDD                   m2      bottom edge, used by no device of the core
VSS                        m3      bottom edge, at -12 um
=========================  ======  ===============================================

The inner nets drain_ip, drain_in, drain_qp, drain_qn, tail_i, tail_q, mid_i, mid_q, gate_i,
gate_q, ref_i and ref_q are labelled too, so the extracted netlist keeps the schematic's names.

Matching
--------

Tail mirrors. Every bottom device is a 12 um unit and every cascode a 32 um low-VT unit, all drawn with
one orientation. Each row holds 16 I units, 16 Q units, two centre positions and a dummy at each
end. I and Q alternate as a checkerboard, and with an even count per row the unit at (row r,
column a) and the one at (1 - r, 33 - a) belong to the same mirror, so both mirrors have their
centroid at the centre of the array. The two references sit side by side in the centre of row B
and their cascodes in the centre of row C. The centre positions of rows A and D are dummies. Every
dummy of the mirrors has its drain, gate and source on VSS, so LVS drops it.

Input pairs. Each pair is one 42-finger device. Its 20 two-finger units share a drain stripe and
are ordered ABBA five times, and a dummy finger at each end has its gate and both sides on the
tail. Each unit has one gate contact on top and one below, so IP and IN each get one near and one
far gate line.

Quads. Each quad is one 16-finger low-VT device, arranged as four groups of four fingers. A group has
one source net, and its stripes run OUTN, p, OUTP, p (or OUTN, n, OUTP, n), so its fingers belong
to two devices in the order ABBA. The groups of p and of n are ordered ABBA in turn, which gives
the I quad the finger order i1 i2 i2 i1, i4 i3 i3 i4, i4 i3 i3 i4, i1 i2 i2 i1. All four devices
then have their centroid at the middle of the quad, and a p source faces an n source across a
drain stripe only where two groups meet. SI and SIB gates each have a line above and below the
quad, because each net has fingers of both pad sides. The Q cell is the mirror image with OUTP
and OUTN swapped and p and n swapped, so that over the core OUTP and OUTN each see nine drain
stripes. The OUTP and OUTN tracks run across both quads to the centre line, so the two cells reach
each output through the same wiring.

Bleed cells. The I cell's two bleed devices (drain_ip and drain_in, both on the Q gate line) are
drawn as one six-finger device of 15 um fingers. Each device is two fingers on one shared drain
stripe, the two sit side by side with VSS between them, and a dummy finger at each end has gate
and both sides on VSS. With one unit of two fingers per device an ABBA order is not possible, so
the two devices are not common-centroid with each other. The Q cell's bleed cell (on the I gate
line) is the mirror image, so the I cell's pair of bleeds matches the Q cell's pair about the
centre line.

MIMs. Each cell's two MIMs are stacked in a column, flipped so that the bottom-plate tap faces
out, 10.3 um apart so that each capm keeps the 1.34 um of capm.11 from the other plate and from
the gate lines. The extracted coupling is balanced, 6.60 fF from drain_ip to IN and from drain_in
to IP, and 2.15 fF against 2.20 fF from each drain to its own gate.

Contacts and tracks on the signal nodes
---------------------------------------

The quad sources (drain_ip, drain_in, drain_qp, drain_qn) set the source pole of the quads, and the
path phase follows their capacitance closely, so their wiring is kept short and apart.

* The pair's contacts to m1 are drawn by the script, not by the generator. A drain stripe gets m1
  only under its own drain track, in the middle of the finger. A tail stripe gets m1 above and
  below the drain tracks, onto a tail track at the top and one at the bottom, and m1 over the
  dummy finger at each end joins the two. So no drain m1 lies under the other drain's track, and
  no tail m1 lies beside drain m1 or under a drain track.
* The quad's drain m1 is drawn by the script as well, from 0.25 um above the middle of the finger
  up to the stripe's own track, so an OUTN stripe has no m1 under the OUTP track. Its source m1
  comes from the generator and reaches up to 0.25 um below the middle. Each stripe carries its
  current in li over half its length, as in the earlier drawing.
* The bleed cell's drain m1 reaches from its lower end only as high as the quad's source tracks.
  Its sources keep full m1, so that no li degenerates the bleed against the tail units.
* Each drain net rises to the quad in m3 over the two source stripes of its own that are nearest
  the middle of the quad.
* The m4 to the MIM top plates is 0.4 um wide, crosses the gate runs at right angles only, and
  reaches the upper plate over the pair's outer end rather than above the IN run.

Sizes
-----

Every size sits in a variable at the head of the script, with the quad's device model and the
arrangement of the bleed devices. The script reads cells/gilbert_core.spice first and stops,
listing each difference, when the schematic has another size, model or bleed device, so a change
there is one edit in the script. It also stops on a bias resistor width for which the kit has no
res_high_po generator (0.35, 0.69, 1.41, 2.85 and 5.73 um). Tracks, run positions, the MIM pitch,
the bleed cell and the channel follow from the sizes. The pair needs a multiple of four fingers
for ABBA, the bleed devices an even finger count, and the checkerboard an even number of tail
units.

The present sizes are those of the schematic: 160 um pairs of 20 fingers, 48 um low-VT quads of 4
fingers, 30 um bleed devices of 2 fingers, 12 um tail units and 32 um low-VT cascode units,
7.8 x 7.8 um MIMs, and 2.85 x 5.66 um bias resistors. The last changes made the cascode units
low-VT (casc_model) and the bias resistors two squares, for the tail mirror's headroom at the
ends of the trim (Gilbert core, section Tail mirror at the ends of the trim), and set the MIMs
to 7.8 um (Results). A 1.41 x 2.8 um resistor of the same two squares put its end straps on
the power-down switches' m2 and shorted IDAC_I to gate_i, which LVS caught, so the resistor is
drawn at the next qualified width instead. Before them the MIMs went from 7 to 7.75 um, the
bleed from two four-unit devices on the other path's gate line to two 30 um devices there, and
the bias resistors from 1 x 4.8 um to 1.41 x 6.77 um. Copies of the earlier script with other
sizes were built to test that the floor plan follows the variables. They have not been repeated
for the present script.

Extraction
----------

Magic finds 1587 fF of wiring capacitance in the whole cell. Most of it sits on DC nets (tail_i
436 fF, tail_q 442 fF). The nodes of the signal path carry, from ``make pex``:

==================  ================  ==================  ================
net                 earlier drawing   new sizes, earlier  present
                                      wiring
==================  ================  ==================  ================
OUTP, OUTN          29.6 fF, 29.5 fF  29.6 fF, 29.5 fF    27.5 fF, 26.0 fF
drain_ip, drain_in  64.4 fF, 62.9 fF  57.5 fF, 56.5 fF    45.3 fF, 43.3 fF
drain_qp, drain_qn  64.5 fF, 62.9 fF  57.6 fF, 56.5 fF    44.0 fF, 44.5 fF
IP, IN              27.9 fF, 28.4 fF  28.8 fF, 29.5 fF    28.6 fF, 29.2 fF
==================  ================  ==================  ================

Of the 45.3 fF on drain_ip, 14.7 fF go to tail_i, 6.6 fF to IN, 5.4 fF to VSS, 5.4 fF to
drain_in, 7.7 fF to the outputs, 2.1 fF to IP and 3.2 fF to the gate nets SI, SIB and gate_q.
In the earlier drawing the same node had 22.5 fF to tail_i, 11.2 fF to drain_in and 10.3 fF to
VSS. Much of what is left belongs to the kit's own cells, as extractions of lone generator cells
show. A two-finger 8 um unit of the pair with li alone on its stripes couples its drain to each
source stripe by 0.49 fF and to each of its gates by 0.075 fF, and a lone 7.75 um MIM cell
couples its m4 to its m3 plate by 5.87 fF beside the device itself. So about 10 fF of the tail
coupling, 1.5 fF of that to the own gate and 5.9 fF of that to the other input come with the
kit's cells.

``make pex`` runs layout/gilbert_core_pex.tcl, which extracts capacitance only into
build/layout/gilbert_core_pex.spice, with parallel fingers merged by ``ext2spice merge
conservative``. Magic writes a merged device as one finger with ``M=`` and gives it the junction
areas and perimeters of one of its fingers, so end fingers of a shared diffusion made the totals
wrong. The script lists the same extraction finger by finger as well and gives each merged device
the mean over its fingers. The kit's models scale mismatch by the ``mult`` parameter alone, so the
script also sets ``mult`` equal to ``M``. Without it, 64 cascode fingers would share the mismatch
of one 16 um finger. The merged netlist has 39 devices against 354 finger by finger, and its
1587.4 fF equal those of Magic's own flat extraction in the sign-off run. Sign-off accepts it as
the cell's ``extracted`` netlist. On the gilbert_phase deck at tt, run in ngspice as sign-off
writes it, the merged netlist gave 2.0807 deg and 8.6343 dB, and the finger-by-finger netlist
2.0808 deg and 8.6342 dB.

Run times of that deck at tt, one ngspice run at a time with one thread, in ngspice's HSPICE
compatibility mode as sign-off runs it, with the kit's library load, on a machine shared with
other jobs (load average about 2):

=============  ==========  ===========  ================
deck           schematic   merged       finger by finger
=============  ==========  ===========  ================
gilbert_phase  14.8 s      13.5 s       36.9 s
=============  ==========  ===========  ================

The merged core runs at the pace of the schematic. The function deck was timed on the earlier
drawing only (7.68 s merged against 16.92 s finger by finger for 12 ns), with 38 merged devices.

Results
-------

gilbert_phase bench at each corner, with the drawn core extracted and with the schematic core,
from ``signoff sim signoff/gilbert_core.toml gilbert_phase --corner tt,ss_cold,ss_hot,ff_hot``
and the same with ``--schematic``. The bench drives the core through the balun, the QAF, the
VGA's coupling and load and the buffer, all from their schematics. The spread is that of the path
phase over 2 to 16 units of tail current at 2.45 GHz, the gain that of the I path at 16 units.
``signoff run signoff/gilbert_core.toml`` gave the same extracted figures, and met the row with
2.9496 deg at ss_hot.

=========  =================  =================  ===============  ===============
corner     spread, schematic  spread, extracted  gain, schematic  gain, extracted
=========  =================  =================  ===============  ===============
tt         2.17 deg           2.08 deg           9.18 dB          8.63 dB
ss_cold    2.51 deg           2.46 deg           10.97 dB         10.32 dB
ss_hot     2.21 deg           2.95 deg           8.95 dB          8.25 dB
ff_hot     1.93 deg           1.90 deg           7.09 dB          6.63 dB
=========  =================  =================  ===============  ===============

These figures are for the 32 um cascode units and 7.75 um MIMs. The drawn core costs 0.45 to
0.7 dB and met the 3 deg row at every corner, with 0.05 deg to spare at ss_hot. With the new sizes on the earlier wiring the same decks gave 3.22 deg and 8.14 dB
at ss_hot, and 1.94 deg and 8.54 dB at tt (sign-off's decks of those corners rerun in ngspice with
that drawing's merged netlist in place of the present one).

With 48 um cascode units, tried for headroom and given up for their gate load, the extracted
spread at ss_hot became 3.02 deg. The lag at 4 and 5 units sets the spread at ss_hot, the phase
advance at 2 units sets it at ss_cold, and the neutralising caps move the two ends against each other
(extracted, 8.25 um MIMs gave 3.32 deg at ss_hot and 3.69 deg at ss_cold, 8.0 um 2.64 and
3.02 deg). With the low-VT cascodes, 7.9 um MIMs gave 3.03 deg at ss_cold, and 7.8 um gives the
present figures (signoff run and signoff sim of the gilbert_phase bench on
signoff/gilbert_core.toml, each size drawn and extracted; schematic with --schematic):

=========  =================  =================  ===============  ===============
corner     spread, schematic  spread, extracted  gain, schematic  gain, extracted
=========  =================  =================  ===============  ===============
tt         2.44 deg           2.38 deg           9.19 dB          8.64 dB
ss_cold    2.80 deg           2.78 deg           10.98 dB         10.33 dB
ss_hot     2.60 deg           2.62 deg           8.96 dB          8.26 dB
ff_hot     2.11 deg           2.10 deg           7.10 dB          6.64 dB
=========  =================  =================  ===============  ===============

``signoff run signoff/gilbert_core.toml`` passes with these sizes: zero DRC errors in KLayout and
Magic, LVS matched, the row met with 2.78 deg at ss_cold, and the planted fault caught by LVS.
The capacitances of the Extraction section and the sensitivity table below were taken on the
drawing with 32 um regular-VT cascodes, 7.75 um MIMs and the 6.77 um resistors, and have not
been repeated.

Copies of the ss_hot deck with groups of extracted capacitors taken out of the core (32 um cascodes) show
what each costs, which is worth knowing before the core is changed again:

===========================================  ========  ======================
capacitors taken out                         spread    per fF on each node
===========================================  ========  ======================
none                                         2.95 deg
all on the four quad sources                 2.34 deg
quad source to its own pair's tail           2.70 deg  0.017 deg
quad source to quad source                   2.76 deg  0.034 deg
quad source to its own pair device's gate    2.78 deg  0.075 deg
quad source to VSS                           2.87 deg  0.016 deg
quad source to the other input               3.22 deg  -0.042 deg
all on OUTP and OUTN                         2.81 deg
===========================================  ========  ======================

A coupling from a quad source to the gate of its own pair device acts like extra Cgd and costs
most per fF, while one to the other input (mostly the MIM cell's own) adds to the neutralisation
and narrows the spread.
Coupling between the two sources of a cell counts twice, since it sees the full differential
voltage.

Building and checking
---------------------

================================================  ==================================================
command                                           result
================================================  ==================================================
``make layout``                                   build/layout/gilbert_core.gds, log in layout.log
``make pex``                                      build/layout/gilbert_core_pex.spice
``make layout-png``                               doc/plots/gilbert_core_layout.png
``signoff run signoff/gilbert_core.toml``         rule decks, LVS, extraction, the row and the fault
``signoff extract signoff/gilbert_core.toml``     build/extracted/gilbert_core.spice, in seconds
``signoff sim signoff/gilbert_core.toml``         one bench, e.g. ``gilbert_phase --corner tt``
================================================  ==================================================

Magic stays at its prompt after an error in a script, so the Makefile sources each script under
``catch`` and fails when it does. The planted fault (tests/faults/tail_unit_open_drain.patch)
leaves out the drain via of each mirror's reference unit, and LVS finds the two floating reference
nets.

Failures met on the way
-----------------------

* Unused gate pads of the unit rows were under the 0.083 um2 minimum area of m1 (met1.6). Each
  unused pad now gets a short m1 extension.
* Dummies had a via on every stripe, 0.12 um apart (met1.2). A dummy is now one block of m1 over
  its stripes and gates with one via, which also ended a small enclosed m1 hole (m1.7) in the
  bleed row of the earlier drawing.
* The MIMs first sat 11 um apart, inside the 1.34 um that capm.11 keeps from unrelated m3, and
  the gate riser ran beside the wide bottom plate (met3.3c, met3.3d). The MIM pitch is now worked
  out from capm.11, and the risers keep 0.4 um from the plates.
* The pair's lower gate line overlapped the gate_q line of the channel. Overlapping shapes merge,
  so no rule deck saw it, but LVS reported IP and QP shorted. The pair moved up 0.5 um.
* The 1 um power-down switches had both source and drain vias in the stripes, 0.08 um apart. The
  source now leaves on m1 to the side.
* A via3 landing was under the m3 minimum area (met3.6) and was enlarged.
* A Tcl error left Magic at its prompt with exit status 0 and the old GDS in place. The Makefile
  now sources the scripts under ``catch``.
* With the earlier sizes, the first extraction put about 100 fF on each pair drain and cost 2.3 deg
  of spread at tt on the earlier gilbert_phase bench. Drain m1 of the pair and quad was cut back
  to the part under its own tracks, and the drains came down to 68 fF.
* With drain m1 cut back, the pair's outer dummy stripes lost their m1 where the tail strap is and
  floated (LVS: two more nets). They were joined to their neighbours, and the present script draws
  their contacts itself.
* The first resized copies failed because tracks, runs and the channel were placed for the sizes
  of the time. They now follow the sizes, and the script stops on sizes the floor plan can't take.
* The merged netlist first took its junction areas from Magic as written. One quad device of each
  cell had 10% less drain and source area than its fingers, its twin in the other cell 30% more,
  and the spread at tt read 1.52 deg against 1.61 deg finger by finger. The areas are now the mean
  over the fingers, as described above.
* With the present sizes on the earlier wiring the row was missed at ss_hot (3.22 deg, see
  Results). Rerouting the m4 to the upper MIM first seemed the cure, since 6.8 fF ran from drain_ip
  to IN, but it saved 0.4 fF. Almost all of that coupling is the MIM cell's own (5.87 fF in a lone
  cell). The savings came from the contacts and tracks described above.
* Giving every tail stripe of the pair a gap in its m1 took 3.7 fF off the tail coupling but
  added 1.7 fF between drain_ip and drain_in, because the tail m1 had shielded neighbouring p and n
  drain m1 from each other. Drawing drain m1 only under the drain's own track removed both.
* The m3 strap that first joined the two tail tracks at the pair's outer end was 0.005 um from the
  channel's gate run (m3.2 in both decks). m1 over the dummy finger now joins them.
* The script's own tail contacts were first drawn on the drain stripes (a parity slip), and the
  extraction showed 20 floating tail stripes. A pair drain track shortened to spare the dummies
  left the Q cell's inner riser off its track, and the extraction split drain_qn in two. Both
  showed up as unnamed nets in the extraction before any rule deck was run.

Open points
-----------

* Wire resistance is not extracted, so the li left in series with a contact is not simulated. At
  ss_hot with 16 units each pair device carries 2.47 mA and keeps 0.14 V over VDSAT, and each
  conducting quad finger carries 0.62 mA (operating point of the schematic). A hand estimate with
  12.8 ohm per square for li gives at most 22 mV along a pair drain stripe (15 mV in the earlier
  drawing), 4 mV across the gap in a tail stripe, and about 72 mV along a quad drain or source
  stripe (70 mV before).
* Current density in the tracks is not checked. The pair's drain tracks are 1.2 um of m2 as in the
  earlier drawing, each tail has two tracks of 1.4 um on the pair (one of 2.6 um before), and the
  tail tracks of rows C and D carry up to 5.1 mA on 1.9 um of m2.
* Antenna rules are not run.

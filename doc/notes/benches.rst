Benches and records
===================

Headroom on an extracted core
-----------------------------

The headroom bench (frovec/bench_headroom.py) reads VDS, VDSAT and ID of the biased devices of
gilbert_core, the buffer and the balun at the operating point of every state. An extracted
netlist renumbers its devices and may swap drain and source, so the bench no longer names
devices. It reads the netlist that sign-off hands it, and picks each device by its gate net and
the two nets of its channel (frovec/devices.py). For example the I pair's positive device is the
one with gate IP and channel drain_ip to tail_i, in whichever order Magic wrote them. A role with
no matching device stops the bench, so a renamed net can't drop a device from the check. The
same lookup serves the schematic, where it finds the 52 devices of the core, 4 of the buffer and
3 of the balun.

Wake-up reference against AC
----------------------------

The wake-up bench judges each cycle against the response it settles to 300 to 395 ns after EN,
taken from the same transient. A slow tail could hide in that reference, so it was held once
against the AC response of the same states. The post script now also prints the drift of the
settled window against the window 200 to 250 ns after EN, and benches/checks.toml holds the
AC side as the ``settled`` bench (``signoff sim benches/checks.toml wakeup settled --corner tt``).

At tt, on the schematic of the first cut, the transient settles to 1.28 dB and -121.48 deg in
state 0, and to 0.21 dB and -52.78 deg in state 3 at TRIM -8. AC gives 1.30 dB and -120.69 deg,
and 0.25 dB and -52.11 deg. The drift between the two windows is 0.014 deg and 0.004 dB, so
nothing is still moving. The 0.7 deg left is the same in both states and comes from the 20 ps
time step, which shifts the QAF's resonance slightly. A copy of the deck with a 5 ps step gave
1.300 dB and -120.78 deg in state 0, within 0.1 deg of AC. The reference is therefore sound, and
its offset is far below the 5 deg window.

The last ``make corners`` run repeated the check at every corner with the drawn core extracted
(record in doc/corner_record.rst). The settled window and AC agree within 0.04 dB and 0.68 to
0.87 deg in both states at every corner, the same lag from the time step as above, and the
drift between the two windows is at most 0.073 deg and 0.027 dB (ss_hot and ss_cold):

=======  ===============================  =============================  =======
corner   state 0, transient against AC    state 3 at TRIM -8             wake-up
=======  ===============================  =============================  =======
tt       3.25 dB, -122.94 / -122.17 deg   2.23 dB, -49.10 / -48.42 deg   67.8 ns
ss_cold  6.40 dB, -122.76 / -121.93 deg   5.74 dB, -56.29 / -55.61 deg   79.6 ns
ss_hot   2.55 dB, -129.21 / -128.34 deg   2.21 dB, -71.27 / -70.52 deg   81.2 ns
ff_hot   -0.20 dB, -122.35 / -121.65 deg  -1.56 dB, -41.48 / -40.80 deg  59.2 ns
=======  ===============================  =============================  =======

Corner and crossed records
--------------------------

``make corners`` runs the trim bench with 50 mismatch samples at each sign-off corner (seed 23,
which CI doesn't use), and the function, wake-up and settled benches at each corner, all with the
drawn core extracted. ``make crossed`` runs the block benches, the ports and headroom benches and
the trim bench once at the crossed corners of benches/crossed_corners.toml. Both then call
frovec/corner_record.py, which reads the printed figures of every run folder and writes
doc/corner_record.rst or doc/crossed_record.rst. The records give the least, greatest, mean and
spread of each figure, every run that printed an error or no figure or missed a row, the commands,
and the run time taken from the files each run folder left. We don't build them from sign-off's
own tables, because signoff sim leaves sampled rows without corners out of those.

A trim bench run with ``--corner`` and no ``--samples 0`` also runs the samples of the
phase_error row at every corner named, and a row with ``at`` runs at every corner named too, so
``make crossed`` passes ``--samples 0`` and its record lists the 1.71 V runs of the crossings
that are already at 1.71 V twice.

Control pins through the host driver
------------------------------------

Every bench of the macro drives PHASE, TRIM, QTRIM and EN through the host's kit buffer
(benches/logic/host.spice, a sky130_fd_sc_hd buf_2 with 20 fF of routing on its own supply
VDDHOST), as the pd and pattern benches already did. The AC session of the trim, headroom and
model benches (frovec/macro.py) alters the buffers' inputs, and qaf_qtrim and ports do the same
in their decks. At DC the buffers give the same rails as the ideal sources, and the trim bench
at tt and the wake-up bench at ss_hot gave the figures of the previous landing to the last
digit. In the transients the pins now have the buffer's edges and delay. The block benches that
drive the decoder's outputs directly (balun_qaf, gilbert_phase, out_buffer) have no macro pins
and keep their sources.

State changes and output level
------------------------------

The function bench steps through the 16 states every 50 ns, so its waveform also shows how a
beam switch settles. frovec/post_function.py takes the phasor of each RF cycle after each of
the 15 state changes and reports the time from the change of the pins until phase and gain stay
within 5 deg and 0.5 dB of the response over the state's last 8 ns (settling_ns, and the state
it happened in). A state that has not settled by then gives a lower bound, which the post
script says in its output and flags with settling_resolved = 0. Changes out of an axis state
are the slow ones, because the idle path's tail starts from no current. At tt the slowest was
the change into state 1, 29.8 ns (``signoff sim signoff/frovec.toml function --corner tt``, the
previous netlist with the host drivers).

The same run gives the output common mode, the mean of (OUTP + OUTN)/2 over each state's fit
window, as output_cm_min_v and output_cm_max_v. It moves by about 13 mV from state to state at
tt and by far more between corners, with VDD and the VGA load's drop.

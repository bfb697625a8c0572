Output buffer and phase decoder
===============================

Output buffer
-------------

The buffer (cells/out_buffer.spice) is a pair of NMOS source followers from the VGA load, each with a
2.5 mA cascode sink mirrored 1:12.5 from a reference diode fed by IBUF. The followers are low-VT
devices (W 300 um, L 0.25 um) with the body tied to the source, so the layout must put each one in
its own p-well over deep n-well. We use low VT because the VGA output sits about 0.5 V below VDD at
ss_hot, and a regular-VT follower would leave too little room for a cascode sink under it.

The cascode gate is the IBUF pin itself. A kit poly resistor (res_high_po, about 2.2 kohm at tt)
drops the diode gate NG below it by IBUF x R, and a reference cascode of the same current density
as the sink cascodes gives the reference diode the same VDS as the sink devices. The bottom devices
then sit near 0.28 V at tt, about 0.15 V above their VDSAT. ENB pulls NG and the cascode gate to
VSS. ENA is not used.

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
(63 mV), both crossed corners (out_buffer bench, schematic). A bias that tracks VDSAT would give
both back, and needs a second reference current.

Results
-------

The out_buffer bench (benches/blocks/out_buffer_ac.sp) drives the buffer from the macro's own
balun, QAF, VGA and bias DAC in state 2, where the load carries the most current, and loads it
with 1 kohm in parallel with 200 fF differential. Figures are from the schematic (signoff sim of
the out_buffer bench). Margins are VDS - VDSAT, gain and phase are from the VGA output to the
macro output.

============================  ======  =======  ======  ======  ==============
figure                        tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
============================  ======  =======  ======  ======  ==============
gain, 2.45 GHz (dB)           -1.10   -1.03    -1.37   -1.16   -1.20
phase, 2.45 GHz (deg)         -11.7   -11.4    -13.8   -11.8   -12.1
input DC (V)                  1.352   1.249    1.210   1.453   1.297
output DC (V)                 0.690   0.537    0.541   0.834   0.679
sink current, both (mA)       4.95    4.68     4.81    5.22    5.06
sink margin (V)               0.157   0.176    0.150   0.131   0.114
cascode margin (V)            0.285   0.154    0.085   0.423   0.283
follower gm (mS)              35.6    38.4     30.8    33.7    33.0
input C, differential (fF)    73      70       78      75      76
============================  ======  =======  ======  ======  ==============

Gain changes by less than 0.04 dB across 2.40 to 2.50 GHz at every corner.

Output port
-----------

The ports bench (benches/blocks/ports_ac.sp) drives a differential test current into OUTP and
OUTN of the whole macro in state 0, with RF_IN on its 50 ohm source, and takes the load's own
admittance out of the result. The real part of the differential output impedance is positive
from 0.1 to 10 GHz at every corner (row output_passive). It is 86 ohm at 2.45 GHz at tt and
least at 0.1 GHz, where it is 1/gm of the two followers plus their share of the VGA load.

================================  ======  =======  ======  ======  ==============
figure                            tt      ss_cold  ss_hot  ff_hot  ff_hot, 1.71 V
================================  ======  =======  ======  ======  ==============
least Re Zout, 0.1-10 GHz (ohm)   55.8    51.8     60.6    58.8    60.0
Re Zout, 2.45 GHz (ohm)           85.7    84.0     104.7   84.6    86.3
================================  ======  =======  ======  ======  ==============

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

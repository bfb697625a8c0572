Logic through the OpenROAD flow
===============================

The logic of the macro is ctrl_regs and phase_decoder, connected as in cells/frovec.spice.
rtl/frovec_logic.sv wraps the two, and ``python3 tools/flow/run_flow.py`` takes the wrapper
through the stock OpenROAD-flow-scripts flow of the kit (platform sky130hd, cells
sky130_fd_sc_hd) to a routed and filled layout. The design's own files are
tools/flow/config.mk and tools/flow/frovec_logic.sdc. The flow works in build/flow/work, or in
the run folder that sign-off gives the bench, and nothing is written into ``$FLOW_HOME``.

Once the flow has finished, the script opens one OpenROAD session for each corner
(tools/flow/sta.tcl). Each session reads the final database, the flow's OpenRCX extraction and
the project's SDC with the kit's Liberty of that corner only, propagates the clocks and prints
check_setup and the worst setup and hold slack. tools/flow/flow_reports.py then reads these
logs and the detailed router's report and prints the bench's figures. The setup figure covers
recovery and the hold figure removal, because OpenSTA times the asynchronous reset as a path
like any other.

==================  ===================================================================
figure              what it is
==================  ===================================================================
violations          violations in the detailed router's last report, which must equal
                    the router's own last count
setup_slack_ns      worst setup or recovery slack, the lesser of the slow and fast corner
hold_slack_ns       worst hold or removal slack, the lesser of the two corners
==================  ===================================================================

The script also prints each corner's slack on its own (setup_slack_slow_ns and so on). A
missing report, a count that the router's log does not confirm, an unconstrained endpoint or a
slack that isn't a finite number stops the bench with a failing status.

Constraints
-----------

CLK runs at 50 MHz. LOAD and TLOAD clock their own registers directly, so each is a clock in
the SDC, with the same 20 ns period as CLK.

=======  ===========  ==============================================================
clock    waveform     why
=======  ===========  ==============================================================
CLK      0, 10 ns     PHASE_IN is sampled into the shadow register on the rising edge
LOAD     10, 20 ns    LOAD must rise at a falling CLK edge (ctrl_regs), and may do so
                      on every CLK period at most. The shadow-to-PHASE path then has
                      half a period of setup and of hold.
TLOAD    0, 10 ns     the production strobe of TRIM and QTRIM. We take it as no
                      faster than CLK. It has no register path to or from CLK or LOAD.
=======  ===========  ==============================================================

Inputs get 20% of the period (4 ns) as their latest arrival and 0 ns as their earliest,
PHASE_IN, EN_IN and RST_N against CLK and TRIM_IN and QTRIM_IN against TLOAD. The release of
RST_N is therefore checked for recovery and removal at the LOAD and TLOAD registers too, from a
CLK edge. Each input is driven by a sky130_fd_sc_hd__buf_2. The decoder's outputs drive the bias DAC and QAF switches
inside the macro. No register catches them, so we ask that they settle 4 ns before the next
edge of LOAD and of TLOAD, each into 50 fF. Every cell and net delay is derated by 5%, early
and late.

The flow repairs both corners (CORNERS = slow fast) with 0.1 ns of setup and hold margin. The
slow corner is sky130_fd_sc_hd__ss_100C_1v60 and the fast one sky130_fd_sc_hd__ff_n40C_1v95.
Both lie beyond the macro's 1.71 to 1.89 V and -40 to 85 C, on the side that makes their check
harder.

Results
-------

One run of ``python3 tools/flow/run_flow.py`` on this landing, on the routed layout with the
flow's OpenRCX extraction, gave these figures. The flow bench of the CI run named in the README
gave the same.

=========  ===========  ==========
corner     setup slack  hold slack
=========  ===========  ==========
slow       0.682 ns     0.210 ns
fast       1.530 ns     0.137 ns
=========  ===========  ==========

The detailed router left no violation (it had 5 after its first pass). The layout holds
16 flip-flops, the shadow's clock gate, 27 logic cells, 48 buffers that the flow put on the
ports and in for hold repair, and 10 clock buffers, 1381 um2 of cells at 29% of a 69 um by
68 um core. The flow took 1.4 minutes of wall time on two cores.

The least setup slack is the recovery of RST_N at the PHASE register against LOAD at the slow
corner, from a CLK edge with the 4 ns input budget and the flow's hold buffer on RST_N. The
least hold slack is the removal of RST_N at the shadow at the fast corner, whose clock arrives
late by the delay of its gate and clock tree. The gate's enable is timed against CLK like any
register input, with 13.39 ns of setup and 0.60 ns of hold slack at worst.

What is not checked
-------------------

The flow's own ``make lvs`` fails as installed, so the routed layout has no LVS here, and its
GDS goes through no DRC deck other than the router's own rules. The platform's OpenRCX rules
have one corner, so both sessions read the same nominal extraction rather than a maximum and a
minimum one. The layout is not used by any bench of the macro, which simulate the synthesised
cells with estimated wire loads between the register and the decoder (the pd bench on the kit
cells' extracted layouts, the others on the kit's plain cell netlists).

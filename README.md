# frovec

frovec is a hard macro on SKY130: a 4-bit active vector-modulator phase shifter for one
element of a 2.4 GHz beamforming receiver. A PMOS active balun drives a quadrature all-pass
filter (QAF), whose I and Q outputs feed two Gilbert-cell VGAs that share one resistive load.
The phase is set by splitting 16 unit currents between the I and Q tails with a constant sum,
and the quads set the quadrant. A 4-bit QAF trim (QTRIM) and a 4-bit I/Q amplitude trim
(TRIM) are set once in production at 1.8 V and 25 C and held at every other corner.

```
            +-------+    +-----+  I+/I-   +------------------+   +--------+
 RF_IN ---->| balun |===>| QAF |=========>| vga: coupling,   |   |        |===> OUTP/OUTN
 (50 ohm)   | PMOS  |    |     |  Q+/Q-   | gilbert_core,    |==>| buffer |    1 kohm || 200 fF
            +-------+    +-----+=========>| shared load      |   +--------+
               ^ IBAL       ^ QT[3:0]     +------------------+       ^ IBUF
               |            |                ^ IDAC_I, IDAC_Q, VCM   |
 IREF ----> bias_dac (16 steered units, trim source and sink, IBAL, IBUF, VCM)
 PHASE, TRIM, QTRIM, EN ----> phase_decoder (kit standard cells)
```

## Results

gilbert_core, the two Gilbert cells with their tail mirrors, is drawn, and every macro bench
simulates its extraction (capacitance only, parallel fingers merged, `make pex`). The balun, QAF,
bias DAC, buffer and decoder are schematics with estimated wire loads. This is the view called
"extracted core" below. The logic runs as the kit's cells, and the pd bench takes them from the
kit's layouts, extracted with their junctions and wiring (layout/kit_cells_pex.tcl). Sign-off
prints "schematic" for every macro row, because it names a row extracted only when every cell of
the run has a layout.

The datasheet, doc/datasheet.md, is generated from the same runs and records (`make datasheet`)
and has every row, the pins and the main curves.

The first table is from the full `signoff run signoff/frovec.toml` of a CI run (`.ci/run`) on a
clean clone of this landing's circuit, on 2026-12-21, over the corners tt (1.8 V, 25 C), ss_cold
(1.71 V, -40 C, poly and MIM high), ss_hot (1.71 V, 85 C, poly and MIM high) and ff_hot (1.89 V,
85 C, poly and MIM low), with 10 mismatch samples a corner where the row asks for them.

| row | limit | worst | where | view | status |
|---|---|---|---|---|---|
| function (steps of 22.5 +/- 11.25 deg, gain within 3 dB, untrimmed) | 16 states | 16 states | every corner | extracted core | met |
| RMS phase error after trim, 2.40 to 2.50 GHz | at most 8 deg | 4.92 deg | ss_hot, sample 9 | extracted core | met |
| RMS phase error before trim (printed only) | none | 9.40 deg | ss_hot | extracted core | printed |
| gain spread at 2.45 GHz | at most 2.0 dB | 0.54 dB | ff_hot | extracted core | met |
| average gain at 2.45 GHz | at least -2 dB | -0.51 dB | ff_hot | extracted core | met |
| average gain at ff, 1.71 V, 85 C | at least -2 dB | -1.13 dB | ff_hot at 1.71 V | extracted core | met |
| wake-up | at most 150 ns | 86.5 ns | ss_hot | extracted core | met |
| power-down current: held in reset, a state written with CLK stopped, CLK at 50 MHz with the code pins static, and held in reset again with CLK at 50 MHz and a code on the PHASE pins; the specified load and 10 kohm from each output to 0.75 V | at most 5 uA | 1.43 uA | ff_hot, CLK at 50 MHz | extracted core, logic on extracted kit cells | met |
| active power | at most 44 mW | 40.1 mW | tt | extracted core | met |
| IIP3 (stretch), state 2, two tones 10 MHz apart; state 0 misses it | at least 0 dBm | +0.01 dBm | tt | extracted core | met, gates nothing |
| model agreement (model RMS phase error against the transistors') | at most 1.5 deg | 0.46 deg | ss_hot | model and extracted core | met |
| logic bench (every code through the register and decoder, and the model) | 0 failed checks | 0 | | RTL and kit cells in Icarus, model in ngspice | met |
| reset test | 0 unknown outputs | 0 | | RTL and kit cells in Icarus | met |
| routing violations of the logic, stock OpenROAD flow | 0 | 0 | | routed logic | met |
| setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.68 ns and 0.14 ns | | routed logic | met |

The IIP3 stretch holds in state 2 alone. A copy of the iip3 bench set to state 0, with the same
tones, read -1.74 dBm at tt (extracted core, `signoff sim` of that copy on this circuit).

The project's own rows are met in the same run: headroom of every biased device at least 63.3 mV
(ss_hot) and 75.0 mV at ff, 1.71 V, supply rejection -32.1 dB at worst (ss_hot, sample 9), active
power 43.7 mW at tt, 1.89 V and 85 C, QAF quadrature after QTRIM 89.8 to 90.9 deg with at least 3
codes free, the least real part of the RF_IN impedance 2.54 ohm (ss_cold) and of the output
40.4 ohm (ss_hot) from 0.1 to 10 GHz, balun and QAF gain -5.20 dB, buffer gain -1.56 dB, six of
six writes through LOAD and TLOAD read back on the whole circuit at every corner, each DAC group
within 1.31% of its share, and the model within 0.27 deg of the transistors state by state. The
three planted faults are caught: iref_switch_tied_on by pd_current (51.9 uA),
dac_group_half_width by dac_units (42.9%) and load_takes_pins by the logic bench (86260 failed
checks). `signoff run signoff/gilbert_core.toml` ends in SIGNOFF PASS: zero DRC errors in Magic
and KLayout, LVS matched, the path phase spread of the extracted core 2.69 deg at worst (ss_hot,
at most 3 deg), and the planted layout fault tail_unit_open_drain caught by LVS. `signoff run
signoff/frovec.toml` ends in SIGNOFF PASS as well. signoff/pending still holds two items outside
sign-off: the d_cosim fault of ngspice 45, for which the benches run the decoder as kit cells,
and the core's path phase spread at three crossed corners, which `make crossed` records.

Runs too long for CI are make targets with committed records, all on the extracted core. The
corner and crossed-corner records were made on the circuit before the balun's tail was held at AC
ground with the RF_IN shunt DC-blocked, the output buffer got its power-down header and the bias
DAC was resized, and have not been run again since. The model record was made again on this
landing's circuit.

| record | run | result |
|---|---|---|
| doc/corner_record.rst | `make corners`: trim with 50 mismatch samples (seed 23), function, wake-up and the AC check of its reference, every corner; circuit before the changes above | RMS phase error after trim 4.59 deg at worst (ss_hot), average gain -0.86 dB at worst (ff_hot), 16 of 16 states, wake-up 81.2 ns; no run missed a row |
| doc/model_record.rst | `make model`: the model bench with 20 mismatch samples a corner, 1000 drawn parts a corner through the production trim, two tones on the model; this landing's circuit | RMS phase error after trim 4.71 deg at worst (ss_hot), none over 8 deg; agreement 0.46 deg at worst, state by state 0.76 deg at worst over the samples; model IIP3 in state 2 at tt 1.41 dBm against 0.01 dBm on transistors; all from the model except the transistor figures named |
| doc/crossed_record.rst | `make crossed`: block benches, ports, headroom and trim at ten crossed corners; circuit before the changes above | RMS phase error after trim 4.30 deg at worst, average gain -1.00 dB, headroom 54 mV; the core's path phase spread misses 3 deg at three crossings (5.23 deg at worst) |

The histogram below comes from the corner record, on the circuit before those changes.

![RMS phase error after trim over 50 mismatch samples](doc/plots/phase_error_histogram.png)

At typical `make typ` gives this, untrimmed (written by `python3 -m frovec typ --plot
doc/plots/typ_states.png`, schematic, since make typ and make trim read cells/ and not the
extraction):

![gain and phase error of the 16 states at typical](doc/plots/typ_states.png)

`make trim SEED=7` finds QTRIM 7 and TRIM 2, and takes the RMS phase error from 2.43 deg to
0.81 deg at tt, 1.8 V and 25 C (schematic, mismatch sample 7, run on this landing's circuit).

The drawn core (`make layout-png`):

![gilbert_core as drawn](doc/plots/gilbert_core_layout.png)

## Set-up

Two commands do all the work on a fresh machine of this kind:

```
make typ     # the macro at typical, 16 states from 2.40 to 2.50 GHz, gain and phase per state
make test    # builds everything from source, runs pytest, then signoff on each configuration
```

`make trim SEED=7` runs the production trim on mismatch sample 7 at 1.8 V and 25 C and prints
both codes and the RMS phase error before and after.

These targets build and check the rest. `make test` runs the first two itself.

| target | what it does |
|---|---|
| `make layout` | draws gilbert_core with Magic from the kit's device generators into build/layout |
| `make pex` | extracts it, capacitance only with parallel fingers merged, for every macro bench |
| `make layout-png` | writes doc/plots/gilbert_core_layout.png from the built GDS |
| `make corners` | trim bench with 50 mismatch samples, function and wake-up at every corner, about an hour on 8 cores; writes doc/corner_record.rst |
| `make crossed` | block benches and the trim bench at the crossed corners of benches/crossed_corners.toml; writes doc/crossed_record.rst |
| `make model` | the model bench with mismatch samples and 1000 drawn parts a corner; writes doc/model_record.rst |
| `make flow` | the logic (ctrl_regs and the decoder) through the stock OpenROAD flow, slow and fast corners, about 2 minutes |
| `make datasheet` | writes doc/datasheet.md from the last full sign-off run and the records of make corners and make model |
| `make datasheet-plots` | writes doc/plots/trim_band.png and doc/plots/wakeup.png from the runs of make corners |

The project needs these tools of the machine image: ngspice 45 with its shared library,
Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout with its Python module, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, OpenVAF, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
The Python packages are in `requirements.txt`, and both `make` and `.ci/run` install them.

## Layout of the project

| folder | what it holds |
|---|---|
| cells/ | one SPICE subcircuit a block, frovec_core above them, and frovec with the control register in front |
| layout/ | the Magic scripts that draw and extract gilbert_core, and the one that extracts the logic's kit cells from the kit's layouts for the pd bench |
| rtl/ | the phase decoder, the control register and the top of the logic flow |
| models/ | the Verilog-A model of the signal path |
| tools/ | synthesis and SPICE views of the logic, the OpenROAD flow script, the datasheet generator, plots, bench times |
| benches/ | the sign-off benches of the macro, block benches in benches/blocks/, and the configurations of the runs outside CI |
| frovec/ | raw-file reader, phase and gain figures, trim search, bench scripts |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the open items |
| doc/ | architecture, design review, design notes, corner and model records, the datasheet |
| tests/ | pytest, test cases and planted faults |

## Time of each bench in CI

Measured in the CI run named under Results, on a clean clone on 8 otherwise idle cores, from the
files each run folder left (`python3 tools/bench_times.py`, which CI prints too). `make test` took
25.7 minutes of wall time, of which the macro's rows took 16.9 minutes and its three planted
faults 8.1 minutes. The pd bench, and with it the fault iref_switch_tied_on, took about
8.5 minutes with its logic on the kit cells' extracted layouts. CI aims at 30 minutes and met it
in this run. The two CI runs of the landing before took 40.1 and 45.8 minutes on the same circuit
less the reset gate and the pd bench's fourth window, and the trim, function, wake-up, pattern,
iip3 and model benches each ran 1.5 to 2.1 times slower there than here, so the margin depends
on how fast the machine runs that day.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| trim | 45 | 95 | 3012 |
| wakeup | 4 | 329 | 1281 |
| function | 5 | 277 | 1263 |
| pattern | 4 | 175 | 634 |
| pd | 1 | 511 | 511 |
| iip3 | 1 | 304 | 304 |
| model | 7 | 48 | 216 |
| headroom | 5 | 38 | 121 |
| flow | 1 | 98 | 98 |
| qaf_qtrim | 4 | 26 | 93 |
| balun_qaf, out_buffer, ports, logic | 13 | 4 | 24 |
| gilbert_phase (gilbert_core's configuration) | 4 | 9 | 33 |

The trim bench finds QTRIM and TRIM by ternary search, which measures 6 or 7 of the 16 TRIM
codes. `make trim` measures all 16 codes, as the production procedure does. Where the error
falls and then rises with the code, both give the same codes (tests/test_trim.py).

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
"extracted core" below. Sign-off prints "schematic" for every macro row, because it names a row
extracted only when every cell of the run has a layout.

The datasheet, doc/datasheet.md, is generated from the same runs and records (`make datasheet`)
and has every row, the pins and the main curves.

The first table is from the full `signoff run signoff/frovec.toml` of this landing's CI run, over
the corners tt (1.8 V, 25 C), ss_cold (1.71 V, -40 C, poly and MIM high), ss_hot (1.71 V, 85 C,
poly and MIM high) and ff_hot (1.89 V, 85 C, poly and MIM low), with 10 mismatch samples a corner
where the row asks for them.

| row | limit | worst | where | view | status |
|---|---|---|---|---|---|
| function (steps of 22.5 +/- 11.25 deg, gain within 3 dB, untrimmed) | 16 states | 16 states | every corner | extracted core | met |
| RMS phase error after trim, 2.40 to 2.50 GHz | at most 8 deg | 4.17 deg | ss_hot, sample 8 | extracted core | met |
| RMS phase error before trim (printed only) | none | 9.39 deg | ss_hot | extracted core | printed |
| gain spread at 2.45 GHz | at most 2.0 dB | 0.54 dB | ff_hot | extracted core | met |
| average gain at 2.45 GHz | at least -2 dB | -0.35 dB | ff_hot | extracted core | met |
| average gain at ff, 1.71 V, 85 C | at least -2 dB | -1.00 dB | ff_hot at 1.71 V | extracted core | met |
| wake-up | at most 150 ns | 81.2 ns | ss_hot | extracted core | met |
| power-down current (clock stopped and at 50 MHz) | at most 5 uA | 3.45 uA | ff_hot, CLK running | extracted core | met |
| active power | at most 44 mW | 40.6 mW | tt | extracted core | met |
| IIP3 (stretch) | at least 0 dBm | +0.19 dBm | tt | extracted core | met, gates nothing |
| model agreement (model RMS phase error against the transistors') | at most 1.5 deg | 0.43 deg | ss_hot | model and extracted core | met |
| logic bench (every code through the register and decoder, and the model) | 0 failed checks | 0 | | RTL and kit cells in Icarus, model in ngspice | met |
| reset test | 0 unknown outputs | 0 | | RTL and kit cells in Icarus | met |
| routing violations of the logic, stock OpenROAD flow | 0 | 0 | | routed logic | met |
| setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.73 ns and 0.22 ns | | routed logic | met |

The project's own rows are met in the same run: headroom of every biased device at least 63 mV
(ss_hot) and 75.5 mV at ff, 1.71 V, QAF quadrature after QTRIM 89.9 to 90.9 deg with at least 3
codes free, the least real part of the RF_IN impedance 4.1 ohm and of the output 51.7 ohm from 0.1
to 10 GHz, balun and QAF gain -5.21 dB, buffer gain -1.34 dB, six of six writes through LOAD
and TLOAD read back on the whole circuit at every corner, and each DAC group within 1.44% of its
share. The three planted faults are caught: iref_switch_tied_on by pd_current,
dac_group_half_width by dac_units (42.8%) and load_takes_pins by the logic bench. `signoff run signoff/gilbert_core.toml` ends in
SIGNOFF PASS: zero DRC errors in Magic and KLayout, LVS matched, the path phase spread of the
extracted core 2.78 deg at worst (ss_cold, at most 3 deg), and the planted layout fault
tail_unit_open_drain caught by LVS. `signoff run signoff/frovec.toml` ends in SIGNOFF PASS as
well. signoff/pending still holds two items outside sign-off: the d_cosim fault of ngspice 45,
for which the benches run the decoder as kit cells, and the core's path phase spread at three
crossed corners, which `make crossed` records.

Runs too long for CI are make targets with committed records, all on the extracted core:

| record | run | result |
|---|---|---|
| doc/corner_record.rst | `make corners`: trim with 50 mismatch samples (seed 23), function, wake-up and the AC check of its reference, every corner | RMS phase error after trim 4.59 deg at worst (ss_hot), average gain -0.86 dB at worst (ff_hot), 16 of 16 states, wake-up 81.2 ns; no run missed a row |
| doc/model_record.rst | `make model`: the model bench with 20 mismatch samples a corner, 1000 drawn parts a corner through the production trim, two tones on the model | RMS phase error after trim 4.67 deg at worst (ss_hot), none over 8 deg; agreement 0.43 deg at worst; model IIP3 0.12 dBm at tt against 0.19 dBm on transistors; all from the model except the transistor figures named |
| doc/crossed_record.rst | `make crossed`: block benches, ports, headroom and trim at ten crossed corners | RMS phase error after trim 4.30 deg at worst, average gain -1.00 dB, headroom 54 mV; the core's path phase spread misses 3 deg at three crossings (5.23 deg at worst) |

![RMS phase error after trim over 50 mismatch samples](doc/plots/phase_error_histogram.png)

At typical `make typ` gives this, untrimmed (written by `python3 -m frovec typ --plot
doc/plots/typ_states.png`, schematic, since make typ and make trim read cells/ and not the
extraction):

![gain and phase error of the 16 states at typical](doc/plots/typ_states.png)

`make trim SEED=7` finds QTRIM 7 and TRIM 0, and takes the RMS phase error from 1.99 deg to
0.91 deg at tt, 1.8 V and 25 C (schematic, mismatch sample 7).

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
| layout/ | the Magic scripts that draw and extract gilbert_core |
| rtl/ | the phase decoder, the control register and the top of the logic flow |
| models/ | the Verilog-A model of the signal path |
| tools/ | synthesis and SPICE views of the logic, the OpenROAD flow script, the datasheet generator, plots, bench times |
| benches/ | the sign-off benches of the macro, block benches in benches/blocks/, and the configurations of the runs outside CI |
| frovec/ | raw-file reader, phase and gain figures, trim search, bench scripts |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the open items |
| doc/ | architecture, design review, design notes, corner and model records, the datasheet |
| tests/ | pytest, test cases and planted faults |

## Time of each bench in CI

Measured in the CI run of this landing on a clean clone on 8 idle cores, from the files each run
folder left (`python3 tools/bench_times.py`, which CI prints too). `make test` took 23.6 minutes
of wall time, of which the macro's rows took 19.7 minutes and its three planted faults 2.8
minutes. A second CI run on a clean clone after the clean-up commit that followed took 24.4
minutes and gave the same figures (one differs in its sixth digit).

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| trim | 45 | 116 | 3625 |
| function | 4 | 402 | 1551 |
| wakeup | 4 | 360 | 1422 |
| pattern | 4 | 221 | 856 |
| iip3 | 1 | 333 | 333 |
| pd | 1 | 226 | 226 |
| model | 4 | 52 | 149 |
| flow | 1 | 118 | 118 |
| qaf_qtrim | 4 | 40 | 118 |
| headroom | 5 | 35 | 104 |
| balun_qaf, out_buffer, ports, logic | 13 | 4 | 21 |
| gilbert_phase (gilbert_core's configuration) | 4 | 14 | 52 |

The trim bench finds QTRIM and TRIM by ternary search, which measures 6 or 7 of the 16 TRIM
codes. `make trim` measures all 16 codes, as the production procedure does. Where the error
falls and then rises with the code, both give the same codes (tests/test_trim.py).

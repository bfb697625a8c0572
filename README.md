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

Every figure below is from the schematic (no block is drawn yet), from one full
`signoff run signoff/frovec.toml` on this landing, over the corners tt (1.8 V, 25 C),
ss_cold (1.71 V, -40 C, poly and MIM high), ss_hot (1.71 V, 85 C, poly and MIM high) and
ff_hot (1.89 V, 85 C, poly and MIM low), with 10 mismatch samples a corner where the row
asks for them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function (steps of 22.5 +/- 11.25 deg, gain within 3 dB, untrimmed) | 16 states | 16 states | every corner | met |
| RMS phase error after trim, 2.40 to 2.50 GHz | at most 8 deg | 5.82 deg | ss_hot, sample 1 | met |
| RMS phase error before trim (printed only) | none | 13.5 deg | ss_hot | printed |
| gain spread at 2.45 GHz | at most 2.0 dB | 0.63 dB | tt | met |
| average gain at 2.45 GHz | at least -2 dB | -2.70 dB | ff_hot | missed, pending |
| wake-up | at most 150 ns | 99 ns | ss_hot | met |
| power-down current | at most 5 uA | 1.16 uA | ff_hot | met |
| active power | at most 44 mW | 39.1 mW | tt | met |
| IIP3 (stretch) | at least 0 dBm | -0.89 dBm | tt | missed, gates nothing |
| model agreement, logic bench and reset, flow | | not built yet | | pending |

The average gain is +0.38 dB at tt, +2.98 dB at ss_cold and -1.10 dB at ss_hot. The project's
own rows (headroom of every biased device, QAF quadrature after QTRIM, balun and QAF input and
gain, buffer gain) are met, except the path phase spread of gilbert_core, 5.1 deg at ss_hot
against 3 deg. Every open item and its reason is in `signoff/pending`.

At typical `make typ` gives this, untrimmed (written by `python3 -m frovec typ --plot
doc/plots/typ_states.png`, schematic):

![gain and phase error of the 16 states at typical](doc/plots/typ_states.png)

`make trim SEED=7` finds QTRIM 9 and TRIM -1, and takes the RMS phase error from 4.20 deg to
3.13 deg at tt, 1.8 V and 25 C (schematic).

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

The project needs these tools of the machine image: ngspice 45 with its shared library,
Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout with its Python module, the SKY130
kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
The Python packages are in `requirements.txt`, and both `make` and `.ci/run` install them.

## Layout of the project

| folder | what it holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and frovec_core above them |
| layout/ | the Magic scripts that draw and extract gilbert_core |
| rtl/ | the phase decoder |
| tools/ | decoder synthesis and SPICE views, the layout and port plots, bench times |
| benches/ | the sign-off benches of the macro, block benches in benches/blocks/, and the configurations of the runs outside CI |
| frovec/ | raw-file reader, phase and gain figures, trim search, bench scripts |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the open items |
| doc/ | architecture, design review, design notes, corner records |
| tests/ | pytest, test cases and planted faults |

## Time of each bench in CI

Measured in the full `signoff run signoff/frovec.toml` of this landing on 8 cores, from the
files each run folder left (`python3 tools/bench_times.py`, which CI prints too). The whole
run took 21.7 minutes of wall time and 145 CPU-minutes.

| bench | runs | longest run (s) | all runs (CPU-s) |
|---|---|---|---|
| trim | 44 | 130 | 4376 |
| wakeup | 4 | 484 | 1897 |
| function | 4 | 481 | 1879 |
| iip3 | 1 | 455 | 455 |
| pd | 1 | 65 | 65 |
| headroom | 4 | 20 | 64 |
| qaf_qtrim, balun_qaf, gilbert_phase, out_buffer | 4 each | 2 | 16 |
| planted fault iref_switch_tied_on (pd again) | 1 | 44 | 44 |

The trim bench finds QTRIM and TRIM by ternary search, which measures 6 or 7 of the 16 TRIM
codes. `make trim` measures all 16 codes, as the production procedure does. Where the error
falls and then rises with the code, both give the same codes (tests/test_trim.py). On mismatch
sample 7 at tt they gave the same codes and the same 3.13 deg.

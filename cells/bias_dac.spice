* frovec bias and steering DAC

.subckt bias_dac IREF IDAC_I IDAC_Q IBAL IBUF VCM ST0 ST1 ST2 ST3 ST4 TM0 TM1 TM2 TM3 TDIR ENA ENB VDD VSS

* reference input
* The series switch sits above the diode, because the diode's copies keep their sources on
* VSS. Its halves are low-VT, since the diode sits near 0.84 V at ss_cold, where a regular-VT
* switch stays near threshold and dropped 0.4 V. The PMOS half is 1 um long, which keeps its
* leakage in power-down under 0.1 uA at ff_hot.
xiref_n IREF ENA ref_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiref_p IREF ENB ref_n VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
xref_n ref_n ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 50 uA diode, long because every current of the macro copies it

* balun reference sink
xbal IBAL ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 4 to 1, 200 uA slews the balun's 1.2 mm tail gate line within 15 ns

* PMOS reference, self-biased cascode
* The cascodes are three times the width of their sources. A low cascode VGS lifts every
* source's VSD at no cost to the cascode's own margin, which is about pcas + VT less its drain.
xpleg pcas ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 1 to 1 with the diode, matched for the DAC's full scale
xpbias pgate pcas VSS sky130_fd_pr__res_high_po w=1 l=16
xpref_s mid_ref pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.6 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9
xpref_c pgate pcas mid_ref VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.6 nf=15 ad=26.1 as=26.1 pd=188.7 ps=188.7

* steered units, groups of 8, 4, 2, 1, 1
* The steering switches are wide because at ss_cold their sources sit near 1.2 V, which leaves
* a regular-VT PMOS little more than its threshold.
xunit_st4_s mid_st4 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.6 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xunit_st4_c group_st4 pcas mid_st4 VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.6 nf=24 ad=41.76 as=41.76 pd=301.92 ps=301.92
xsteer_st4q IDAC_Q st4_b group_st4 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ on for a 1
xsteer_st4i IDAC_I ST4 group_st4 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

xunit_st3_s mid_st3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xunit_st3_c group_st3 pcas mid_st3 VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=12 ad=20.88 as=20.88 pd=150.96 ps=150.96
xsteer_st3q IDAC_Q st3_b group_st3 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ on for a 1
xsteer_st3i IDAC_I ST3 group_st3 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

xunit_st2_s mid_st2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xunit_st2_c group_st2 pcas mid_st2 VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.6 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
xsteer_st2q IDAC_Q st2_b group_st2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on for a 1
xsteer_st2i IDAC_I ST2 group_st2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xunit_st1_s mid_st1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunit_st1_c group_st1 pcas mid_st1 VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.6 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74
xsteer_st1q IDAC_Q st1_b group_st1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on for a 1
xsteer_st1i IDAC_I ST1 group_st1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

xunit_st0_s mid_st0 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunit_st0_c group_st0 pcas mid_st0 VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.6 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74
xsteer_st0q IDAC_Q st0_b group_st0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on for a 1
xsteer_st0i IDAC_I ST0 group_st0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* trim source, binary 1.25 uA steps
* The trim units are the steered unit scaled to 1/8 in W/L and run without a cascode.
* Set a feeds the path that gains, set b feeds the sink mirror that takes the same
* current from the other path, so the sum holds within the match of the two sets.
* A unit that is not selected is left open rather than dumped to VSS, which saves 34 uA.
xtrim_a0 trim_a0 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_a0_on trim_a tm0_b trim_a0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_b0 trim_b0 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_b0_on trim_b tm0_b trim_b0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_a1 trim_a1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1.1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtrim_a1_on trim_a tm1_b trim_a1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_b1 trim_b1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1.1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtrim_b1_on trim_b tm1_b trim_b1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_a2 trim_a2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xtrim_a2_on trim_a tm2_b trim_a2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_b2 trim_b2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xtrim_b2_on trim_b tm2_b trim_b2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_a3 trim_a3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xtrim_a3_on trim_a tm3_b trim_a3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_b3 trim_b3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xtrim_b3_on trim_b tm3_b trim_b3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtdir_i IDAC_I tdir_b trim_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim to I for TDIR = 1
xtdir_q IDAC_Q TDIR trim_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim sink
xtsink_d trim_b trim_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for 1.25 to 18.75 uA
xtsink trim_k trim_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsink_q IDAC_Q TDIR trim_k VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink from Q for TDIR = 1
xtsink_i IDAC_I tdir_b trim_k VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer reference source
* IBUF sits 0.44 V under VDD at ss_hot, too little for a cascode at the DAC's density, so it
* has its own mirror. Its input is a diode whose VSD is up to 0.4 V off the output's, and the
* 1 um channel keeps IBUF within about 1% of a cascoded leg. 200 uA gives a fast sink gate line.
xbuf_ref buf_gate ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA
xbuf_d buf_gate buf_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuf_s IBUF buf_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.8 l=1 nf=8 ad=14.15 as=14.15 pd=102.24 ps=102.24 $ 8 to 1, 198 uA at tt

* VGA common mode
* Replica of the input pair at its axis-state density on a resistive drop, so VCM follows the
* pair's VGS over corners. Two fifths of the drop is n-diffusion, whose process spread is
* smaller than high poly's. VCM then sits higher at ff, where the tail cascodes need it, and
* no higher at ss, where the input pairs need their VDS.
* VCM sits only 0.31 V under VDD at ss, room for one device, so the leg has no cascode.
* In power-down VCM is held at VDD and the replica opened at its foot, so the lone low-VT
* source has no VSD to leak through. At wake-up the replica then pulls VCM down from 0.3 V
* above, which settles sooner than charging the coupling caps from VSS at this current.
xvcm_s VCM pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=0.6 nf=25 ad=43.5 as=43.5 pd=314.5 ps=314.5 $ 25 units, 250 uA
xvcm_rep VCM VCM vcm_r VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=10 ad=4.64 as=4.64 pd=37.8 ps=37.8 $ pair density at 250 uA
xvcm_res vcm_r vcm_d VSS sky130_fd_pr__res_high_po w=5 l=14.6 $ 1.02 kohm
xvcm_diff vcm_d vcm_b VSS sky130_fd_pr__res_generic_nd w=2.5 l=16 $ 745 ohm
xvcm_on vcm_b ENA VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 20 ohm, a few mV of the drop

* control inverters
xinv_st0p st0_b ST0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_st0n st0_b ST0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_st1p st1_b ST1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_st1n st1_b ST1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_st2p st2_b ST2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_st2n st2_b ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_st3p st3_b ST3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_st3n st3_b ST3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_st4p st4_b ST4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_st4n st4_b ST4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_tm0p tm0_b TM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tm0n tm0_b TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_tm1p tm1_b TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tm1n tm1_b TM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_tm2p tm2_b TM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tm2n tm2_b TM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_tm3p tm3_b TM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tm3n tm3_b TM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_tdirp tdir_b TDIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tdirn tdir_b TDIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down
xoff_ref ref_n ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pgate pgate ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pcas pcas ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_buf buf_gate ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_trim trim_b ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcm VCM ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cwire_pgate pgate VSS 30f
cwire_pcas pcas VSS 30f
cwire_ref_n ref_n VSS 10f
cwire_buf_gate buf_gate VSS 10f
cwire_idac_i IDAC_I VSS 10f
cwire_idac_q IDAC_Q VSS 10f
cwire_vcm VCM VSS 20f

.ends bias_dac

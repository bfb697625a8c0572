* frovec I and Q Gilbert cells with their tail mirrors

.subckt gilbert_core IP IN QP QN OUTP OUTN IDAC_I IDAC_Q SI SIB SQ SQB ENA ENB VDD VSS

* I input pair
xpair_ip drain_ip IP tail_i VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ wide for gm/ID near 9 at 2.56 mA, since the gain is gm/ID times the load drop
xpair_in drain_in IN tail_i VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ matched to the device above

* I neutralisation
* Oversized against the pair's Cgd on purpose. The extra phase advance cancels what the cross bleed
* leaves of the quad source pole's lag at low tail current. Larger caps push the 2-unit
* end ahead, smaller ones leave it behind.
xneut_ip drain_ip IN sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xneut_in drain_in IP sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* I quad
xquad_i1 OUTN SI drain_ip VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ low VT so the pair keeps 0.13 V over VDSAT at ss_hot, small for a high source pole
xquad_i2 OUTP SIB drain_ip VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xquad_i3 OUTP SI drain_in VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xquad_i4 OUTN SIB drain_in VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16

* I quad bleed
* 2.5 units on the Q tail gate line, so each quad source sinks 2.5 x IDAC_Q on top of
* its own tail current. The quad's gm then falls less than the pair's as the I share drops,
* and the bleed summed over both paths is the same in every state.
xbleed_ipq drain_ip gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 tail units, more lowers the outputs into the buffer's headroom
xbleed_inq drain_in gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 tail units, more lowers the outputs into the buffer's headroom

* Q input pair
xpair_qp drain_qp QP tail_q VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ wide for gm/ID near 9 at 2.56 mA, since the gain is gm/ID times the load drop
xpair_qn drain_qn QN tail_q VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ matched to the device above

* Q neutralisation
* Oversized against the pair's Cgd on purpose. The extra phase advance cancels what the cross bleed
* leaves of the quad source pole's lag at low tail current. Larger caps push the 2-unit
* end ahead, smaller ones leave it behind.
xneut_qp drain_qp QN sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xneut_qn drain_qn QP sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* Q quad
xquad_q1 OUTN SQ drain_qp VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ low VT so the pair keeps 0.13 V over VDSAT at ss_hot, small for a high source pole
xquad_q2 OUTP SQB drain_qp VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xquad_q3 OUTP SQ drain_qn VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xquad_q4 OUTN SQB drain_qn VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16

* Q quad bleed
* 2.5 units on the I tail gate line, so each quad source sinks 2.5 x IDAC_I on top of
* its own tail current. The quad's gm then falls less than the pair's as the Q share drops,
* and the bleed summed over both paths is the same in every state.
xbleed_qpi drain_qp gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 tail units, more lowers the outputs into the buffer's headroom
xbleed_qni drain_qn gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 tail units, more lowers the outputs into the buffer's headroom

* I tail mirror, 1 to 32
* Self-biased cascode. The resistor drop sets the bottom devices' VDS, equal on both sides.
xbias_i IDAC_I gate_i VSS sky130_fd_pr__res_high_po w=2.85 l=5.66 $ two squares, short so the cascodes keep their VDS at 160 uA
xref_i ref_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, VDSAT near 0.1 V at 160 uA, gate line within 25 ns at 20 uA
xrefc_i gate_i IDAC_I ref_i VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ low-VT cascode unit, whose low VGS leaves the bottom devices their VDS at 30 uA (TRIM at its end) with a short resistor
xtail_i0 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i1 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i2 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i3 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i4 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i5 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i6 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_i7 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtailc_i0 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i1 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i2 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i3 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i4 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i5 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i6 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_i7 tail_i IDAC_I mid_i VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6

* Q tail mirror, 1 to 32
* Self-biased cascode. The resistor drop sets the bottom devices' VDS, equal on both sides.
xbias_q IDAC_Q gate_q VSS sky130_fd_pr__res_high_po w=2.85 l=5.66 $ two squares, short so the cascodes keep their VDS at 160 uA
xref_q ref_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, VDSAT near 0.1 V at 160 uA, gate line within 25 ns at 20 uA
xrefc_q gate_q IDAC_Q ref_q VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ low-VT cascode unit, whose low VGS leaves the bottom devices their VDS at 30 uA (TRIM at its end) with a short resistor
xtail_q0 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q1 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q2 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q3 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q4 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q5 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q6 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtail_q7 mid_q gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xtailc_q0 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q1 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q2 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q3 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q4 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q5 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q6 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6
xtailc_q7 tail_q IDAC_Q mid_q VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.6 ps=260.6

* I power-down
xoff_ic IDAC_I ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xoff_ig gate_i ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q power-down
xoff_qc IDAC_Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xoff_qg gate_q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gilbert_core

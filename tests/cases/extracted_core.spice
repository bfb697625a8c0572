* gilbert_core written as an extraction would: renumbered devices, one with drain and source swapped
.subckt gilbert_core IP IN QP QN OUTP OUTN IDAC_I IDAC_Q SI SIB SQ SQB ENA ENB VDD VSS
X0 tail_i IP drain_ip VSS sky130_fd_pr__nfet_01v8 ad=23.2 pd=165.8 as=23.2 ps=165.8
+ w=160 l=0.15
X1 drain_in IN tail_i VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 $ ordinary orientation
X2 mid_i gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.15
X3 drain_ip gate_i VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15
C0 OUTP VSS 12.5f
.ends

* frovec VGA: Gilbert core, shared load and AC coupling from the QAF

.subckt vga IP IN QP QN OUTP OUTN IDAC_I IDAC_Q SI SIB SQ SQB VCM ENA ENB VDD VSS

xcore gate_ip gate_in gate_qp gate_qn OUTP OUTN IDAC_I IDAC_Q SI SIB SQ SQB ENA ENB VDD VSS gilbert_core

* shared load
* The gain is gm/ID times the drop, so the load is as long as the low-VT quads allow. Their
* margin is roughly VT - I R, least with fast devices and high poly (ff, res high, 85 C),
* where l = 3.2 put them in triode and 2.5 leaves them over 50 mV.
xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=10 l=2.5
xload_n VDD OUTN VSS sky130_fd_pr__res_high_po w=10 l=2.5

* coupling from the QAF
* 2.9 pF against about 0.5 pF at the pair's gate, neutralising MIM included
xcouple_ip IP gate_ip sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcouple_in IN gate_in sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcouple_qp QP gate_qp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcouple_qn QN gate_qn sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* gate bias
* About 2 kohm, so the gates follow VCM within a few ns after power-down.
xbias_ip VCM gate_ip VSS sky130_fd_pr__res_high_po w=1.41 l=8.46
xbias_in VCM gate_in VSS sky130_fd_pr__res_high_po w=1.41 l=8.46
xbias_qp VCM gate_qp VSS sky130_fd_pr__res_high_po w=1.41 l=8.46
xbias_qn VCM gate_qn VSS sky130_fd_pr__res_high_po w=1.41 l=8.46

* estimated wire load
cwire_vcm VCM VSS 20f

.ends vga

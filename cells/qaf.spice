* Differential quadrature all-pass filter at 2.45 GHz with QTRIM

.subckt qaf INP INN IP IN QP QN QT0 QT1 QT2 QT3 VDD VSS

* Each chain runs INP -C- QP -2R- IN -L- INN (and the mirror image from INN),
* so QP sees C to INP and 2R+L to INN and leads IP by 2 atan(Q).
* Both chains in parallel load each input with about 13 ohm per side.

* series capacitors
xc1 INP QP sky130_fd_pr__cap_mim_m3_1 w=36.32 l=36.32 $ 2.66 pF at 2 fF/um2
xc2 INN QN sky130_fd_pr__cap_mim_m3_1 w=36.32 l=36.32 $ 2.66 pF

* off-core coils
* The kit has no inductor model, so each coil is an ideal L with 3.06 ohm
* in series for Q = 8 at 2.45 GHz.
l1 IN coil1 1.59n
rcoil1 coil1 INN 3.06
l2 IP coil2 1.59n
rcoil2 coil2 INP 3.06

* trimmed 2R, chain 1
* 2R = 1 / (1/73.3 + q/1037) ohm, 73.3 ohm (+38%) at q = 0 to 35.6 ohm (-33%)
* at q = 15 against 53 ohm nominal. The production trim at 1.8 V and 25 C picks
* q = 3 with low poly and MIM, 7 with nominal and 11 or 12 with high, whichever the
* transistors, so at least three codes are left on each side for mismatch and for
* the wiring of the drawn core, which can only lower the phase.
* Switch budget: 1.31 kohm um at tt 25 C is taken out of each branch. At ss,
* 1.71 V, -40 C it is 1.29 kohm um (12.8 um = 101 ohm), 9% of every branch, and
* 13% at ss 85 C. With all four on, the switches add about 0.19 pF of gate and
* 0.17 pF of junction per chain, split between the two ends of the branch.
xrbase1 QP IN sky130_fd_pr__res_generic_po w=8 l=12.10 $ 73.3 ohm, q = 0 end
xra10 QP s10 sky130_fd_pr__res_generic_po w=1 l=9.172 $ 468 ohm half of the unit branch
xm10 s10 QT0 t10 VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 101 ohm at ss_cold
xrb10 t10 IN sky130_fd_pr__res_generic_po w=1 l=9.172
xra11 QP s11 sky130_fd_pr__res_generic_po w=2 l=9.444 $ branch at twice the unit
xm11 s11 QT1 t11 VSS sky130_fd_pr__nfet_01v8 w=25.6 l=0.15 nf=2 ad=7.424 as=7.424 pd=52.36 ps=52.36 $ scales with branch
xrb11 t11 IN sky130_fd_pr__res_generic_po w=2 l=9.444
xra12 QP s12 sky130_fd_pr__res_generic_po w=4 l=9.582 $ four units
xm12 s12 QT2 t12 VSS sky130_fd_pr__nfet_01v8 w=51.2 l=0.15 nf=4 ad=14.85 as=14.85 pd=104.7 ps=104.7 $ scales with branch
xrb12 t12 IN sky130_fd_pr__res_generic_po w=4 l=9.582
xra13 QP s13 sky130_fd_pr__res_generic_po w=8 l=9.642 $ eight units
xm13 s13 QT3 t13 VSS sky130_fd_pr__nfet_01v8 w=102.4 l=0.15 nf=8 ad=29.7 as=29.7 pd=209.4 ps=209.4 $ 13 ohm at ss_cold
xrb13 t13 IN sky130_fd_pr__res_generic_po w=8 l=9.642

* trimmed 2R, chain 2
xrbase2 QN IP sky130_fd_pr__res_generic_po w=8 l=12.10 $ same as chain 1
xra20 QN s20 sky130_fd_pr__res_generic_po w=1 l=9.172
xm20 s20 QT0 t20 VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ same as chain 1
xrb20 t20 IP sky130_fd_pr__res_generic_po w=1 l=9.172
xra21 QN s21 sky130_fd_pr__res_generic_po w=2 l=9.444
xm21 s21 QT1 t21 VSS sky130_fd_pr__nfet_01v8 w=25.6 l=0.15 nf=2 ad=7.424 as=7.424 pd=52.36 ps=52.36 $ same as chain 1
xrb21 t21 IP sky130_fd_pr__res_generic_po w=2 l=9.444
xra22 QN s22 sky130_fd_pr__res_generic_po w=4 l=9.582
xm22 s22 QT2 t22 VSS sky130_fd_pr__nfet_01v8 w=51.2 l=0.15 nf=4 ad=14.85 as=14.85 pd=104.7 ps=104.7 $ same as chain 1
xrb22 t22 IP sky130_fd_pr__res_generic_po w=4 l=9.582
xra23 QN s23 sky130_fd_pr__res_generic_po w=8 l=9.642
xm23 s23 QT3 t23 VSS sky130_fd_pr__nfet_01v8 w=102.4 l=0.15 nf=8 ad=29.7 as=29.7 pd=209.4 ps=209.4 $ same as chain 1
xrb23 t23 IP sky130_fd_pr__res_generic_po w=8 l=9.642

* estimated wire load
cwire_qp QP VSS 15f
cwire_qn QN VSS 15f
cwire_ip IP VSS 15f
cwire_in IN VSS 15f
cwire_inp INP VSS 15f
cwire_inn INN VSS 15f

.ends qaf

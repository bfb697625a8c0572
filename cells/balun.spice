* PMOS differential-pair active balun driving the QAF

.subckt balun RF_IN OUTP OUTN IBAL ENA ENB VDD VSS

* reference and tail mirror
xmref IBAL IBAL VDD VDD sky130_fd_pr__pfet_01v8 w=21.6 l=0.35 nf=4 ad=6.26 as=6.26 pd=47.52 ps=47.52 $ 200 uA diode, 1/55.5 of the tail to make up for its higher VSD
* The tail is two halves because the kit's models stop at 1000 um total width.
xmtaila TAIL IBAL VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=0.35 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8 $ half of the 10 mA tail
xmtailb TAIL IBAL VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=0.35 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8 $ second half
xmgate IBAL ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the gate line off
cwire_ibal IBAL VSS 20f $ estimated wire load

* input bias level
* A 25 uA copy of the reference into 11.7 kohm sets VB near 0.3 V. The pair's
* gates sit this low so the tail keeps its VSD at ss_cold, 1.71 V, while the
* drains at 0.4 V stay below VG + |VT|.
xmrep VB IBAL VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.35 nf=1 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ an eighth of the reference, about 25 uA
xrvb VB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=46.2 $ 11.7 kohm
xmvb VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds VB at VSS when off

* RF_IN termination
* With TAIL at AC ground the driven gate no longer reads as a negative resistance, but
* without this shunt the real part of the port falls to about 1.2 ohm. The shunt keeps
* it above 2.5 ohm at every corner. Gain is taken against the pin voltage, so the shunt
* costs none of it. The MIM in series leaves RF_IN with no DC path, so a driver
* DC-coupled to the pin sees no load.
xrterm RF_IN TERM sky130_fd_pr__res_generic_po w=4 l=16.4 $ 200 ohm
xcterm TERM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 160 MHz corner with the 200 ohm

* gate coupling and bias
* 10 pF keeps the divider against the pair's gate near 0.92 and the bias RC near 21 ns.
xcin RF_IN GATEP sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF
xrgp GATEP VB VSS sky130_fd_pr__res_high_po w=1.41 l=7.46 $ 2 kohm, far above the gate's reactance
xrgn GATEN VB VSS sky130_fd_pr__res_high_po w=1.41 l=7.46 $ matches the RF side
xcac GATEN VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF AC ground, 6.5 ohm at 2.45 GHz

* input pair
* The pair sits in its own n-well tied to TAIL to avoid body effect at ss_cold.
xm1 OUTN GATEP TAIL TAIL sky130_fd_pr__pfet_01v8 w=1280 l=0.15 nf=128 ad=371.2 as=371.2 pd=2634.2 ps=2634.2 $ gm 54 mS at 4.9 mA, tt, wide for gm/ID near 11
xm2 OUTP GATEN TAIL TAIL sky130_fd_pr__pfet_01v8 w=1280 l=0.15 nf=128 ad=371.2 as=371.2 pd=2634.2 ps=2634.2 $ matches xm1
cwell TAIL VSS 400f $ estimated n-well and wire load, scaled with the 1280 um pair

* tail decoupling
* TAIL is held at AC ground to keep supply ripple out of the pair. The tail's drain
* junction and output conductance put VDD ripple into TAIL, and the two gates follow
* TAIL unequally (the RF gate sits behind the source's 40 ohm, the other behind 10 pF
* alone), so any TAIL motion becomes a differential current. The NMOS capacitor gives
* 200 to 210 pF, 0.3 ohm at 2.45 GHz against about 9 ohm at the pair's sources. L is
* 1 um because the model leaves out the channel's resistance, which we put at 0.04 ohm
* or less (R on / 12 at ff_hot).
xctail VSS TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=200 m=26 mult=26 ad=290 as=290 pd=2116 ps=2116 $ 26 x 1000 um, inverted with TAIL at 0.9 to 1.31 V

* loads
xrlp OUTP VSS sky130_fd_pr__res_generic_po w=20 l=33.1 $ 80 ohm, 0.4 V at 5 mA
xrln OUTN VSS sky130_fd_pr__res_generic_po w=20 l=33.1 $ 80 ohm
cwire_outp OUTP VSS 20f $ estimated wire load
cwire_outn OUTN VSS 20f $ estimated wire load

.ends balun

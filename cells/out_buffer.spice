* Output buffer: NMOS source followers with cascode sinks

.subckt out_buffer INP INN OUTP OUTN IBUF ENA ENB VDD VSS

* Followers
* Body tied to source, so layout must place each follower in its own p-well over deep n-well.
* The deep n-well is tied to VDD, which keeps the p-well's junction to it reversed for any
* output voltage from VSS to VDD.
XMFP DRAIN INP OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98 ; low VT, wide and short, gm near 36 mS at tt with room left for the sink
XMFN DRAIN INN OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98 ; matches XMFP

* Header
* The header opens the followers' drains with EN low. Without it the VGA loads pull both gates
* to VDD in power-down and the followers drive the outputs to about VDD - VT into whatever the
* next stage biases them at. Length 0.2 because the kit's pfet at 0.15 leaks 27 nA/um at
* ff_hot and 1.89 V against 13 pA/um at 0.2.
XMHEAD DRAIN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5 ; about 22 ohm at ss, 0.1 V at 4.8 mA, and the followers keep 0.8 V over VDSAT

* Sinks, 12.5 x the reference
XMSCP OUTP IBUF SP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=50
+ ad=14.5 as=15.08 pd=114.5 ps=119.08 ; wide for a low VDSAT, because the VGA load drop comes out of this margin
XMSCN OUTN IBUF SN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=50
+ ad=14.5 as=15.08 pd=114.5 ps=119.08 ; matches XMSCP
XMSP SP NG VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.35 nf=200
+ ad=58.0 as=58.58 pd=458.0 ps=462.58 ; wide for low VDSAT at 2.5 mA, 2 um fingers as the reference
XMSN SN NG VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.35 nf=200
+ ad=58.0 as=58.58 pd=458.0 ps=462.58 ; matches XMSP

* Reference, 200 uA from IBUF
* The resistor lifts the cascode gate (IBUF) above the diode gate NG by IBUF x R, so
* the bottom devices sit near VDSAT plus margin instead of a full VGS.
XRB IBUF NG VSS sky130_fd_pr__res_high_po w=0.69 l=3.45 ; about 2.2 kohm at tt, sets the bottom VDS near 0.28 V
XMRC NG IBUF RX VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=18.32 ps=18.32 ; same current density as the sink cascodes
XMR RX NG VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.35 nf=16
+ ad=4.64 as=4.93 pd=36.64 ps=38.96 ; 1:12.5 mirror to the sinks

* Power-down pulls both gate lines to VSS
* ENA is not needed here, because ENB alone holds the sinks off and the header open.
XMOFFB IBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only leakage to hold
XMOFFG NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only leakage to hold

* Estimated wire loads
CWOP OUTP VSS 20f ; estimated wire load
CWON OUTN VSS 20f ; estimated wire load
CWIP INP VSS 10f ; estimated wire load
CWIN INN VSS 10f ; estimated wire load
CWNG NG VSS 10f ; estimated wire load
CWDR DRAIN VSS 30f ; estimated wire load, strap from the header to both followers

* P-well junctions to the deep n-well, estimated
* About 400 um2 and 90 um of perimeter per follower, 130 fF at tt with 1.1 V across. We use plain
* capacitors because the kit's pw2dn diode model gives a false DC current in ngspice (13.6 uA from
* a 0.75 V source through 10 kohm, with 8 pA from VDD). The junction leaks a few pA at ff_hot.
CWPP OUTP VDD 130f ; estimated junction load
CWPN OUTN VDD 130f ; estimated junction load

.ends out_buffer

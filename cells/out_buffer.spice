* Output buffer: NMOS source followers with cascode sinks

.subckt out_buffer INP INN OUTP OUTN IBUF ENA ENB VDD VSS

* Followers
* Body tied to source, so layout must place each follower in its own p-well over deep n-well.
XMFP VDD INP OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98 ; low VT, wide and short, gm near 36 mS at tt with room left for the sink
XMFN VDD INN OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98 ; matches XMFP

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
* ENA is not needed here, because ENB alone holds the sinks off.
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

.ends out_buffer

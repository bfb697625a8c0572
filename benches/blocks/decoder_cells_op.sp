phase_decoder cell view, operating point for a few codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/decoder/phase_decoder_cells.spice

.param vdd=1.8

* Code under test, TRIM as a signed value
.param k=0 t=0 q=8 en=1
.param tu={t < 0 ? t + 16 : t}

VDD vdd 0 {vdd}
VSS vss 0 0

* Inputs, bit by bit
VP0 phase0 0 {vdd*(k - 2*floor(k/2))}
VP1 phase1 0 {vdd*(floor(k/2) - 2*floor(k/4))}
VP2 phase2 0 {vdd*(floor(k/4) - 2*floor(k/8))}
VP3 phase3 0 {vdd*floor(k/8)}
VT0 trim0 0 {vdd*(tu - 2*floor(tu/2))}
VT1 trim1 0 {vdd*(floor(tu/2) - 2*floor(tu/4))}
VT2 trim2 0 {vdd*(floor(tu/4) - 2*floor(tu/8))}
VT3 trim3 0 {vdd*floor(tu/8)}
VQ0 qtrim0 0 {vdd*(q - 2*floor(q/2))}
VQ1 qtrim1 0 {vdd*(floor(q/2) - 2*floor(q/4))}
VQ2 qtrim2 0 {vdd*(floor(q/4) - 2*floor(q/8))}
VQ3 qtrim3 0 {vdd*floor(q/8)}
VEN en 0 {vdd*en}

XDUT phase0 phase1 phase2 phase3 trim0 trim1 trim2 trim3 qtrim0 qtrim1 qtrim2 qtrim3 en
+ st0 st1 st2 st3 st4 si sib sq sqb tm0 tm1 tm2 tm3 tdir qt0 qt1 qt2 qt3 ena enb vdd vss phase_decoder

* Gate load of the analog blocks, estimated
CST0 st0 0 20f
CST1 st1 0 20f
CST2 st2 0 20f
CST3 st3 0 20f
CST4 st4 0 20f
CSI si 0 50f
CSIB sib 0 50f
CSQ sq 0 50f
CSQB sqb 0 50f

.control
set num_threads=1
let case = 0
dowhile case < 5
  if case = 0
    alterparam k=0
    alterparam t=0
    alterparam q=8
    alterparam en=1
  end
  if case = 1
    alterparam k=3
    alterparam t=7
    alterparam q=5
    alterparam en=1
  end
  if case = 2
    alterparam k=10
    alterparam t=-8
    alterparam q=15
    alterparam en=1
  end
  if case = 3
    alterparam k=13
    alterparam t=-3
    alterparam q=0
    alterparam en=0
  end
  if case = 4
    alterparam k=12
    alterparam t=5
    alterparam q=11
    alterparam en=1
  end
  reset
  op
  let half = v(vdd)/2
  let nq = 8*(v(st4) gt half) + 4*(v(st3) gt half) + 2*(v(st2) gt half) + (v(st1) gt half) + (v(st0) gt half)
  let tm = 8*(v(tm3) gt half) + 4*(v(tm2) gt half) + 2*(v(tm1) gt half) + (v(tm0) gt half)
  let qt = 8*(v(qt3) gt half) + 4*(v(qt2) gt half) + 2*(v(qt1) gt half) + (v(qt0) gt half)
  let si = v(si) gt half
  let sib = v(sib) gt half
  let sq = v(sq) gt half
  let sqb = v(sqb) gt half
  let tdir = v(tdir) gt half
  let ena = v(ena) gt half
  let enb = v(enb) gt half
  let idd_ua = -1e6*i(vdd)
  echo "nq_case$&case = $&nq"
  echo "si_case$&case = $&si"
  echo "sib_case$&case = $&sib"
  echo "sq_case$&case = $&sq"
  echo "sqb_case$&case = $&sqb"
  echo "tm_case$&case = $&tm"
  echo "tdir_case$&case = $&tdir"
  echo "qt_case$&case = $&qt"
  echo "ena_case$&case = $&ena"
  echo "enb_case$&case = $&enb"
  echo "idd_ua_case$&case = $&idd_ua"
  let case = case + 1
end
.endc

.end

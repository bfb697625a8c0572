* frovec: control register in front of frovec_core
.subckt frovec RF_IN OUTP OUTN IREF CLK RST_N LOAD TLOAD PHASE0 PHASE1 PHASE2 PHASE3
+ TRIM0 TRIM1 TRIM2 TRIM3 QTRIM0 QTRIM1 QTRIM2 QTRIM3 EN VDD VSS

* register (kit standard cells)
xregs CLK RST_N LOAD TLOAD PHASE0 PHASE1 PHASE2 PHASE3 TRIM0 TRIM1 TRIM2 TRIM3
+ QTRIM0 QTRIM1 QTRIM2 QTRIM3 EN
+ PHASE_Q0 PHASE_Q1 PHASE_Q2 PHASE_Q3 TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3
+ QTRIM_Q0 QTRIM_Q1 QTRIM_Q2 QTRIM_Q3 EN_Q VDD VSS ctrl_regs

xcore RF_IN OUTP OUTN IREF PHASE_Q0 PHASE_Q1 PHASE_Q2 PHASE_Q3 TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3
+ QTRIM_Q0 QTRIM_Q1 QTRIM_Q2 QTRIM_Q3 EN_Q VDD VSS frovec_core

* estimated wire loads, register to decoder
cwire_phase0 PHASE_Q0 VSS 5f
cwire_phase1 PHASE_Q1 VSS 5f
cwire_phase2 PHASE_Q2 VSS 5f
cwire_phase3 PHASE_Q3 VSS 5f
cwire_trim0 TRIM_Q0 VSS 5f
cwire_trim1 TRIM_Q1 VSS 5f
cwire_trim2 TRIM_Q2 VSS 5f
cwire_trim3 TRIM_Q3 VSS 5f
cwire_qtrim0 QTRIM_Q0 VSS 5f
cwire_qtrim1 QTRIM_Q1 VSS 5f
cwire_qtrim2 QTRIM_Q2 VSS 5f
cwire_qtrim3 QTRIM_Q3 VSS 5f
cwire_en EN_Q VSS 5f
.ends frovec

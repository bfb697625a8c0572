* the test case's macro
.subckt frovec RF_IN OUTP OUTN IREF CLK RST_N LOAD TLOAD PHASE0 PHASE1 PHASE2 PHASE3
+ TRIM0 TRIM1 TRIM2 TRIM3 QTRIM0 QTRIM1 QTRIM2 QTRIM3 EN VDD VSS
.ends

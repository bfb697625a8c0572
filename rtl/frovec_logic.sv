`timescale 1ps / 1ps

// The logic of frovec as it is connected in the macro, the top of the OpenROAD flow
module frovec_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic       TLOAD,
    input  logic [3:0] PHASE_IN,
    input  logic [3:0] TRIM_IN,
    input  logic [3:0] QTRIM_IN,
    input  logic       EN_IN,
    output logic [4:0] ST,
    output logic       SI,
    output logic       SIB,
    output logic       SQ,
    output logic       SQB,
    output logic [3:0] TM,
    output logic       TDIR,
    output logic [3:0] QT,
    output logic       ENA,
    output logic       ENB
);

    logic [3:0] phase;
    logic [3:0] trim;
    logic [3:0] qtrim;
    logic       enable;

    ctrl_regs registers (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .LOAD    (LOAD),
        .TLOAD   (TLOAD),
        .PHASE_IN(PHASE_IN),
        .TRIM_IN (TRIM_IN),
        .QTRIM_IN(QTRIM_IN),
        .EN_IN   (EN_IN),
        .PHASE   (phase),
        .TRIM    (trim),
        .QTRIM   (qtrim),
        .EN      (enable)
    );

    phase_decoder decoder (
        .PHASE(phase),
        .TRIM (trim),
        .QTRIM(qtrim),
        .EN   (enable),
        .ST   (ST),
        .SI   (SI),
        .SIB  (SIB),
        .SQ   (SQ),
        .SQB  (SQB),
        .TM   (TM),
        .TDIR (TDIR),
        .QT   (QT),
        .ENA  (ENA),
        .ENB  (ENB)
    );

endmodule

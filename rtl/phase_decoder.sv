`timescale 1ps / 1ps

// Maps the phase state, the I/Q amplitude trim and the QAF trim onto the bias
// DAC steering bits and the Gilbert quad polarities. The 16 units are split
// between the I and Q tails so that their sum never changes, with A_SPLIT
// units on the weak path in the 22.5 deg states. The amplitude trim acts only
// where both paths carry current, so the off path never goes negative.
module phase_decoder #(
    // Units on the weak path at 22.5 deg. At typical the weak/strong gain
    // ratio is 0.31 for 3 units and 0.42 for 4, against tan(22.5 deg) = 0.41.
    parameter int A_SPLIT = 4
) (
    input  logic [3:0] PHASE,
    input  logic [3:0] TRIM,
    input  logic [3:0] QTRIM,
    input  logic       EN,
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

    if (A_SPLIT < 3 || A_SPLIT > 5) begin : g_split_check
        $error("A_SPLIT must lie in 3..5");
    end

    localparam logic [4:0] WEAK   = 5'(A_SPLIT);
    localparam logic [4:0] STRONG = 5'(16 - A_SPLIT);

    logic [4:0] units_q;
    logic       mixed;
    logic [3:0] trim_magnitude;

    // Units on the Q tail for each octant of the circle
    function automatic logic [4:0] q_units(input logic [2:0] octant);
        case (octant)
            3'd0:    return 5'd0;
            3'd1:    return WEAK;
            3'd2:    return 5'd8;
            3'd3:    return STRONG;
            3'd4:    return 5'd16;
            3'd5:    return STRONG;
            3'd6:    return 5'd8;
            default: return WEAK;
        endcase
    endfunction

    assign units_q = q_units(PHASE[2:0]);

    // Groups 8, 4, 2, 1, 1
    assign ST = (units_q == 5'd16) ? 5'b11111 : {units_q[3:0], 1'b0};

    // Quad polarity
    // A path with no tail current takes the polarity of the other path. Its pair's
    // capacitance still couples a little of its gate signal into the output, and
    // this way state k + 8 stays the exact negative of state k.
    assign SI  = (PHASE <= 4'd4) || (PHASE > 4'd12);
    assign SQ  = (PHASE < 4'd8);
    assign SIB = ~SI;
    assign SQB = ~SQ;

    // Amplitude trim
    assign mixed          = (PHASE[1:0] != 2'b00);
    assign trim_magnitude = TRIM[3] ? 4'(-TRIM) : TRIM;
    assign TM             = mixed ? trim_magnitude : 4'd0;
    assign TDIR           = mixed && !TRIM[3] && (TRIM != 4'd0);

    assign QT  = QTRIM;
    assign ENA = EN;
    assign ENB = ~EN;

endmodule

`timescale 1ps / 1ps

// Holds the phase state and the two trim codes in front of the phase decoder.
// PHASE_IN is sampled into a shadow register on every rising CLK edge, and a
// rising LOAD edge copies the shadow to PHASE, so a new phase reaches the DAC
// only on LOAD. TRIM and QTRIM are taken straight from their pins on a rising
// TLOAD edge. RST_N low clears the state and TRIM, sets QTRIM to mid-scale and
// holds EN low, and EN passes around the registers so no edge adds to wake-up.
module ctrl_regs (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic       TLOAD,
    input  logic [3:0] PHASE_IN,
    input  logic [3:0] TRIM_IN,
    input  logic [3:0] QTRIM_IN,
    input  logic       EN_IN,
    output logic [3:0] PHASE,
    output logic [3:0] TRIM,
    output logic [3:0] QTRIM,
    output logic       EN
);

    localparam logic [3:0] QTRIM_RESET = 4'd8;

    logic [3:0] phase_shadow;
    logic       shadow_open;
    logic       shadow_clock;

    // Shadow clock gate
    // An edge is only let through when it would change the shadow, so the
    // register behaves as if clocked on every edge, and with static pins, as in
    // power-down, the shadow's flip-flops see no clock. RST_N low closes the gate
    // too, because reset holds the shadow at 0 and any other code on the pins
    // would pass every edge to flip-flops that can't take it. The kit's
    // latch-based gate is used because a bare AND would pass a pin change during
    // the high phase of CLK as an extra edge.
    assign shadow_open = RST_N && (PHASE_IN != phase_shadow);

    sky130_fd_sc_hd__dlclkp_1 shadow_gate (
        .CLK (CLK),
        .GATE(shadow_open),
        .GCLK(shadow_clock)
    );

    // Phase shadow
    always_ff @(posedge shadow_clock or negedge RST_N) begin
        if (!RST_N) phase_shadow <= 4'd0;
        else        phase_shadow <= PHASE_IN;
    end

    // Phase transfer
    // LOAD is the clock of this stage rather than an enable on CLK, because every
    // kit mux costs transient time. LOAD must rise at a falling CLK edge, so the
    // shadow has settled and holds for half a period.
    always_ff @(posedge LOAD or negedge RST_N) begin
        if (!RST_N) PHASE <= 4'd0;
        else        PHASE <= phase_shadow;
    end

    // Trim codes
    always_ff @(posedge TLOAD or negedge RST_N) begin
        if (!RST_N) begin
            TRIM  <= 4'd0;
            QTRIM <= QTRIM_RESET;
        end else begin
            TRIM  <= TRIM_IN;
            QTRIM <= QTRIM_IN;
        end
    end

    assign EN = EN_IN & RST_N;

endmodule

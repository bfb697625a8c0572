`timescale 1ns / 1ps

// Reset from power-up with every input unknown, unknown outputs counted by frovec.logic
module reset_bench;
    logic       clk, rst_n, load, tload, en_in;
    logic [3:0] phase_in, trim_in, qtrim_in;
    wire  [3:0] phase, trim, qtrim, tm, qt;
    wire  [4:0] st;
    wire        en, si, sib, sq, sqb, tdir, ena, enb;

    logic_dut dut (.*);

    task automatic show(input string kind);
        $display("%s %b %b %b %b %b %b %b %b %b %b %b %b %b %b", kind,
                 phase, trim, qtrim, en, st, si, sib, sq, sqb, tm, tdir, qt, ena, enb);
    endtask

    initial begin
        {clk, rst_n, load, tload, en_in} = 'x;
        {phase_in, trim_in, qtrim_in} = 'x;

        #5 rst_n = 1'b0;
        #5 show("reset");

        // Control pins settle while reset is held
        {clk, load, tload, en_in} = '0;
        #5 show("held");
        #5 rst_n = 1'b1;
        #5 show("released");

        // Clock edges with the data unknown
        repeat (3) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        #5 show("clocked");
        $display("end");
        $finish;
    end
endmodule

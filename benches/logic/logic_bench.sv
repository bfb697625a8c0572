`timescale 1ns / 1ps

// Register operations through ctrl_regs and the decoder, checked by frovec.logic
module logic_bench;
    localparam int MAX_OPERATIONS = 16384;

    logic       clk = 1'b0, rst_n = 1'b1, load = 1'b0, tload = 1'b0, en_in = 1'b0;
    logic [3:0] phase_in = 4'd0, trim_in = 4'd0, qtrim_in = 4'd0;
    wire  [3:0] phase, trim, qtrim, tm, qt;
    wire  [4:0] st;
    wire        en, si, sib, sq, sqb, tdir, ena, enb;

    logic [15:0] operations [MAX_OPERATIONS];
    int          count, printout;
    string       operation_file, printout_file;

    logic_dut dut (.*);

    always #10 clk = ~clk;

    task automatic show(input int index, input string kind);
        $fdisplay(printout, "%0d %s %b %b %b %b %b %b %b %b %b %b %b %b %b %b", index, kind,
                  phase, trim, qtrim, en, st, si, sib, sq, sqb, tm, tdir, qt, ena, enb);
    endtask

    // One operation takes two clock periods and starts at a rising edge.
    // Data moves 2 ns after the edge, as from host logic on the same clock.
    task automatic run(input int index, input logic [15:0] operation);
        #2;
        phase_in = operation[3:0];
        trim_in  = operation[7:4];
        qtrim_in = operation[11:8];
        en_in    = operation[12];

        // Reset pulse away from every edge
        if (operation[15]) begin
            #3 rst_n = 1'b0;
            #3 show(index, "reset");
            #4 rst_n = 1'b1;
        end

        // The host moves PHASE_IN on right after the edge, so LOAD must
        // transfer the shadow and not the pins.
        @(posedge clk);
        #2 show(index, "before");
        phase_in = ~operation[3:0];

        // Strobes rise at the falling edge
        @(negedge clk);
        load  = operation[13];
        tload = operation[14];
        #5 show(index, "after");

        @(posedge clk);
        load  = 1'b0;
        tload = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("operations=%s", operation_file) || !$value$plusargs("count=%d", count) ||
            !$value$plusargs("printout=%s", printout_file)) begin
            $display("logic_bench: +operations, +count and +printout are required");
            $fatal(1);
        end
        if (count < 1 || count > MAX_OPERATIONS) begin
            $display("logic_bench: %0d operations, the bench takes 1 to %0d", count, MAX_OPERATIONS);
            $fatal(1);
        end
        $readmemh(operation_file, operations, 0, count - 1);
        printout = $fopen(printout_file, "w");
        if (printout == 0) begin
            $display("logic_bench: can't write %s", printout_file);
            $fatal(1);
        end

        @(posedge clk);
        for (int index = 0; index < count; index++) run(index, operations[index]);
        $fdisplay(printout, "end %0d", count);
        $fclose(printout);
        $finish;
    end
endmodule

//==============================================================================
// wl_code_reg_reset_tb.sv  reset test on the synthesised cell netlist
//==============================================================================

`timescale 1ns / 1ps

module wl_code_reg_reset_tb;

    localparam real PERIOD = 10.0;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       LOAD  = 1'b0;
    logic [7:0] CODE  = 8'hff;
    logic       FAST  = 1'b1;
    logic       PD    = 1'b0;
    wire  [7:0] D;
    wire        FASTQ;

    logic [8:0] unknown_mask = 9'd0;
    logic [8:0] initial_mask = 9'd0;
    int         failures     = 0;
    int         checks       = 0;
    bit         clock_on     = 1'b0;

    // read_slang reorders the ports of the netlist
    wl_code_reg dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .LOAD  (LOAD),
        .CODE  (CODE),
        .FAST  (FAST),
        .PD    (PD),
        .D     (D),
        .FASTQ (FASTQ)
    );

    always #(PERIOD / 2) if (clock_on) CLK = ~CLK;

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    // Outputs are copied to a variable and tested bit by bit with !==,
    // because Icarus 13 gets $isunknown wrong on a concatenation of nets
    function automatic logic [8:0] unknown_bits();
        logic [8:0] outputs;
        logic [8:0] found;
        outputs = {FASTQ, D};
        for (int index = 0; index < 9; index++)
            found[index] = (outputs[index] !== 1'b0) && (outputs[index] !== 1'b1);
        return found;
    endfunction

    task automatic check(input logic [7:0] code, input logic fast, input string step);
        logic [8:0] unknown;
        unknown = unknown_bits();
        unknown_mask |= unknown;
        checks++;
        if (unknown != 9'd0)
            $display("UNKNOWN %t %s: D %b FASTQ %b", $time, step, D, FASTQ);
        else if (D !== code || FASTQ !== fast) begin
            failures++;
            $display("FAIL %t %s: D %h FASTQ %b, expected D %h FASTQ %b",
                     $time, step, D, FASTQ, code, fast);
        end
    endtask

    // Cell outputs move one unit delay after an edge, so checks wait longer
    task automatic load_cycle(input logic [7:0] code, input logic fast, input string step);
        @(negedge CLK);
        LOAD = 1'b1;
        CODE = code;
        FAST = fast;
        @(posedge CLK);
        #(PERIOD / 4);
        check(code, fast, step);
        @(negedge CLK);
        LOAD = 1'b0;
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------

    // Every sample but the ones marked is taken with PD low, because a gated
    // D reads 0 over a flop that lost its reset
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(PERIOD / 2);
        initial_mask = unknown_bits();

        PD    = 1'b1;
        RST_N = 1'b0;
        LOAD  = 1'b1;
        #(PERIOD / 4);
        RST_N = 1'b1;
        #(PERIOD / 4);
        PD = 1'b0;
        #(PERIOD / 4);
        check(8'h00, 1'b0, "reset pulse in power-down, clock stopped");

        RST_N = 1'b0;
        #(PERIOD / 4);
        clock_on = 1'b1;
        repeat (2) @(posedge CLK);
        #(PERIOD / 4);
        check(8'h00, 1'b0, "reset held while loading");

        @(negedge CLK);
        LOAD = 1'b0;
        #(PERIOD / 4);
        RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        #(PERIOD / 4);
        check(8'h00, 1'b0, "reset released");

        load_cycle(8'ha5, 1'b1, "load a5 fast");
        load_cycle(8'h5a, 1'b0, "load 5a low power");

        // Power-down cycle with a load presented during it
        @(negedge CLK);
        PD   = 1'b1;
        LOAD = 1'b1;
        CODE = 8'hc3;
        FAST = 1'b1;
        repeat (2) @(posedge CLK);
        #(PERIOD / 4);
        check(8'h00, 1'b0, "load ignored, sampled in power-down");
        @(negedge CLK);
        LOAD = 1'b0;
        PD   = 1'b0;
        #(PERIOD / 4);
        check(8'h5a, 1'b0, "code and mode kept through power-down");

        load_cycle(8'h3c, 1'b1, "load 3c fast after wake");

        $display("SUMMARY unknown_outputs %0d failures %0d initial_unknowns %0d checks %0d",
                 $countones(unknown_mask), failures, $countones(initial_mask), checks);
        $finish;
    end

endmodule

//==============================================================================
// wl_code_reg_tb.sv  self-checking register testbench with reference model
//==============================================================================

`timescale 1ns / 1ps

module wl_code_reg_tb;

    localparam real PERIOD        = 10.0;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  RESET_ODDS    = 64;
    localparam int  REPORT_LIMIT  = 20;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       LOAD  = 1'b0;
    logic [7:0] CODE  = 8'd0;
    logic       FAST  = 1'b0;
    wire  [7:0] D;
    wire        FASTQ;

    logic [7:0] expected_code;
    logic       expected_fast;
    int         failures = 0;
    int         checks   = 0;
    int         seed     = 32'h0057_1c4e;

    wl_code_reg dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .LOAD  (LOAD),
        .CODE  (CODE),
        .FAST  (FAST),
        .D     (D),
        .FASTQ (FASTQ)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------

    task automatic model_reset();
        expected_code = 8'd0;
        expected_fast = 1'b0;
    endtask

    task automatic model_edge();
        if (RST_N && LOAD) begin
            expected_code = CODE;
            expected_fast = FAST;
        end
    endtask

    task automatic check(input string step);
        checks++;
        if (D !== expected_code || FASTQ !== expected_fast) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %t %s: D %h FASTQ %b, expected D %h FASTQ %b",
                         $time, step, D, FASTQ, expected_code, expected_fast);
        end
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    // Inputs change just after the falling edge and are checked on both
    // sides of the rising edge, so a transparent path shows too
    task automatic cycle(input logic load, input logic [7:0] code, input logic fast,
                         input string step);
        @(negedge CLK);
        #(PERIOD / 8);
        LOAD = load;
        CODE = code;
        FAST = fast;
        #(PERIOD / 4);
        check({step, " before edge"});
        @(posedge CLK);
        model_edge();
        #(PERIOD / 4);
        check({step, " after edge"});
    endtask

    // Reset asserted and released between edges, with the clock running
    task automatic reset_pulse(input int edges, input string step);
        @(negedge CLK);
        #(PERIOD / 8);
        RST_N = 1'b0;
        model_reset();
        #1;
        check({step, " asserted"});
        repeat (edges) begin
            @(posedge CLK);
            #(PERIOD / 4);
            check({step, " held"});
        end
        release_reset(step);
    endtask

    task automatic release_reset(input string step);
        @(negedge CLK);
        #(PERIOD / 8);
        RST_N = 1'b1;
        #1;
        check({step, " released"});
        @(posedge CLK);
        model_edge();
        #(PERIOD / 4);
        check({step, " first edge"});
    endtask

    //--------------------------------------------------------------------------
    // Directed cases
    //--------------------------------------------------------------------------

    task automatic reset_state();
        LOAD = 1'b0;
        CODE = 8'hff;
        FAST = 1'b1;
        #2;
        RST_N = 1'b0;
        model_reset();
        #1;
        check("reset from power-up");
        repeat (2) begin
            @(posedge CLK);
            #(PERIOD / 4);
            check("reset with load low");
        end
        release_reset("reset from power-up");
        cycle(1'b0, 8'hff, 1'b1, "reset state held");
    endtask

    task automatic loads();
        cycle(1'b1, 8'ha5, 1'b1, "load a5 fast");
        cycle(1'b1, 8'h5a, 1'b0, "load 5a low power");
        cycle(1'b1, 8'hff, 1'b1, "load full scale");
        cycle(1'b1, 8'h00, 1'b0, "load zero");
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            cycle(1'b1, 8'd1 << bit_index, bit_index[0], "walking one");
            cycle(1'b1, ~(8'd1 << bit_index), ~bit_index[0], "walking zero");
        end
    endtask

    task automatic holds();
        cycle(1'b1, 8'h3c, 1'b1, "load before hold");
        cycle(1'b0, 8'hc3, 1'b0, "hold, code and mode change");
        cycle(1'b0, 8'h00, 1'b0, "hold, code zero");
        cycle(1'b0, 8'hff, 1'b1, "hold, code full scale");
        cycle(1'b1, 8'h81, 1'b0, "load after hold");
    endtask

    task automatic reset_while_loading();
        cycle(1'b1, 8'h96, 1'b1, "load before reset");
        LOAD = 1'b1;
        CODE = 8'h69;
        FAST = 1'b1;
        reset_pulse(2, "reset while loading");
        cycle(1'b1, 8'h69, 1'b1, "load after reset");
        LOAD = 1'b0;
        reset_pulse(1, "reset with load low");
        cycle(1'b0, 8'h77, 1'b1, "hold after reset");
    endtask

    task automatic mode_changes();
        cycle(1'b1, 8'h80, 1'b0, "mode low power");
        cycle(1'b1, 8'h80, 1'b1, "mode 0 to 1, same code");
        cycle(1'b1, 8'h80, 1'b0, "mode 1 to 0, same code");
        cycle(1'b1, 8'h7f, 1'b1, "mode 0 to 1, new code");
        cycle(1'b1, 8'h01, 1'b0, "mode 1 to 0, new code");
        cycle(1'b0, 8'h01, 1'b1, "mode 0 to 1, load low");
        cycle(1'b1, 8'h02, 1'b1, "mode 0 to 1, loaded");
        cycle(1'b0, 8'h02, 1'b0, "mode 1 to 0, load low");
    endtask

    //--------------------------------------------------------------------------
    // Random sequence
    //--------------------------------------------------------------------------

    task automatic random_sequence();
        logic [7:0] code;
        logic       load;
        logic       fast;
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            code = $random(seed);
            load = $random(seed);
            fast = $random(seed);
            if ($unsigned($random(seed)) % RESET_ODDS == 0) begin
                LOAD = load;
                CODE = code;
                FAST = fast;
                reset_pulse($unsigned($random(seed)) % 3, "random reset");
            end else begin
                cycle(load, code, fast, "random");
            end
        end
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 0);
        expected_code = 8'hxx;
        expected_fast = 1'bx;
        reset_state();
        loads();
        holds();
        reset_while_loading();
        mode_changes();
        random_sequence();
        $display("SUMMARY failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule

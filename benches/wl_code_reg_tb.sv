//==============================================================================
// wl_code_reg_tb.sv  self-checking register testbench with reference model
//==============================================================================

`timescale 1ns / 1ps

module wl_code_reg_tb;

    localparam real PERIOD        = 10.0;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  RESET_ODDS    = 64;
    localparam int  PD_ODDS       = 8;
    localparam int  PD_PLACES     = 6;
    localparam int  REPORT_LIMIT  = 20;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       LOAD  = 1'b0;
    logic [7:0] CODE  = 8'd0;
    logic       FAST  = 1'b0;
    logic       PD    = 1'b1;
    wire  [7:0] D;
    wire        FASTQ;

    logic [7:0] expected_code;
    logic       expected_fast;
    int         failures      = 0;
    int         checks        = 0;
    int         pd_edges      = 0;
    int         pd_near_edges = 0;
    int         ignored_loads = 0;
    int         seed          = 32'h0057_1c4e;
    bit         clock_on      = 1'b1;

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

    // A stopped clock keeps its level and restarts on the same grid
    always #(PERIOD / 2) if (clock_on) CLK = ~CLK;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------

    task automatic model_reset();
        expected_code = 8'd0;
        expected_fast = 1'b0;
    endtask

    // The gate samples PD at the rising edge, so a load is taken only if PD
    // was low just before it
    task automatic model_edge();
        if (RST_N && LOAD && !PD) begin
            expected_code = CODE;
            expected_fast = FAST;
        end else if (RST_N && LOAD && (CODE !== expected_code || FAST !== expected_fast)) begin
            ignored_loads++;
        end
    endtask

    task automatic check(input string step);
        logic [7:0] expected_d;
        expected_d = PD ? 8'd0 : expected_code;
        checks++;
        if (D !== expected_d || FASTQ !== expected_fast) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %t %s: PD %b D %h FASTQ %b, expected D %h FASTQ %b",
                         $time, step, PD, D, FASTQ, expected_d, expected_fast);
        end
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    // Inputs change just after the falling edge and are checked on both
    // sides of the rising edge, so a transparent path shows too
    task automatic cycle_body(input logic load, input logic [7:0] code, input logic fast,
                              input string step);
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

    task automatic cycle(input logic load, input logic [7:0] code, input logic fast,
                         input string step);
        @(negedge CLK);
        cycle_body(load, code, fast, step);
    endtask

    // PD edge times from the falling edge that starts a cycle: 0.2 ns either
    // side of each clock edge, and two places away from both. Checks sit at
    // 3.75 and 7.5 ns, clear of every place.
    function automatic real pd_offset(input int place);
        case (place)
            0:       return 0.2;
            1:       return 2.5;
            2:       return PERIOD / 2 - 0.2;
            3:       return PERIOD / 2 + 0.2;
            4:       return 8.75;
            default: return PERIOD - 0.2;
        endcase
    endfunction

    task automatic pd_cycle(input int place, input logic load, input logic [7:0] code,
                            input logic fast, input string step);
        @(negedge CLK);
        PD <= #(pd_offset(place)) ~PD;
        pd_edges++;
        if (place != 1 && place != 4)
            pd_near_edges++;
        cycle_body(load, code, fast, step);
    endtask

    // PD set between edges and checked before the next edge, so D follows
    // it without a clock
    task automatic set_pd(input logic level, input string step);
        @(negedge CLK);
        #(PERIOD / 8);
        PD = level;
        pd_edges++;
        #1;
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

    // PD is high from power-up, so the first load is ignored and the reset
    // code shows on wake
    task automatic reset_state();
        LOAD = 1'b0;
        CODE = 8'hff;
        FAST = 1'b1;
        #2;
        RST_N = 1'b0;
        model_reset();
        #1;
        check("reset from power-up in power-down");
        repeat (2) begin
            @(posedge CLK);
            #(PERIOD / 4);
            check("reset with load low");
        end
        release_reset("reset from power-up in power-down");
        cycle(1'b1, 8'hff, 1'b1, "load ignored after power-up");
        set_pd(1'b0, "wake after power-up");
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

    task automatic power_down_cycle();
        cycle(1'b1, 8'h5a, 1'b0, "load before power-down");
        set_pd(1'b1, "power-down");
        cycle(1'b1, 8'hff, 1'b1, "load full scale in power-down");
        cycle(1'b1, 8'h00, 1'b1, "load zero in power-down");
        cycle(1'b0, 8'ha5, 1'b1, "hold in power-down");
        LOAD = 1'b1;
        CODE = 8'hc3;
        FAST = 1'b1;
        set_pd(1'b0, "wake with load high");
        cycle(1'b1, 8'h3c, 1'b0, "load after wake");
    endtask

    task automatic reset_in_power_down();
        cycle(1'b1, 8'h3c, 1'b1, "load before reset in power-down");
        set_pd(1'b1, "power-down before reset");
        LOAD = 1'b0;
        reset_pulse(1, "reset in power-down");
        set_pd(1'b0, "wake after reset");
        cycle(1'b0, 8'h3c, 1'b1, "hold after reset in power-down");
    endtask

    // PD sleeps and wakes the register with CLK stopped low, then with CLK
    // stopped high, where a gate without its latch would clock the flops as
    // PD falls
    task automatic stopped_clock();
        cycle(1'b1, 8'h99, 1'b1, "load before clock stop");

        // Stopped low
        @(negedge CLK);
        clock_on = 1'b0;
        #(PERIOD / 4);
        PD = 1'b1;
        pd_edges++;
        #1;
        check("power-down, clock stopped low");
        LOAD = 1'b1;
        CODE = 8'h66;
        FAST = 1'b0;
        RST_N = 1'b0;
        model_reset();
        #(PERIOD);
        check("reset in power-down, clock stopped low");
        RST_N = 1'b1;
        #(PERIOD);
        PD = 1'b0;
        pd_edges++;
        #1;
        check("wake, clock stopped low");
        clock_on = 1'b1;
        @(posedge CLK);
        model_edge();
        #(PERIOD / 4);
        check("load at clock restart");

        // Stopped high
        @(posedge CLK);
        model_edge();
        #(PERIOD / 4);
        clock_on = 1'b0;
        PD = 1'b1;
        pd_edges++;
        #1;
        check("power-down, clock stopped high");
        CODE = 8'he7;
        FAST = 1'b1;
        #(PERIOD);
        PD = 1'b0;
        pd_edges++;
        #1;
        check("wake, clock stopped high");
        #(PERIOD);
        clock_on = 1'b1;
        @(negedge CLK);
        #1;
        check("clock restarted low");
        @(posedge CLK);
        model_edge();
        #(PERIOD / 4);
        check("first edge after restart");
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
            end else if ($unsigned($random(seed)) % PD_ODDS == 0) begin
                pd_cycle($unsigned($random(seed)) % PD_PLACES, load, code, fast, "random PD edge");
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
        power_down_cycle();
        reset_in_power_down();
        stopped_clock();
        random_sequence();
        $display("PD edges near a clock edge %0d", pd_near_edges);
        $display("SUMMARY failures %0d checks %0d pd_edges %0d ignored_loads %0d",
                 failures, checks, pd_edges, ignored_loads);
        $finish;
    end

endmodule

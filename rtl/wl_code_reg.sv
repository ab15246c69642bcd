//==============================================================================
// wl_code_reg.sv  code and mode register of the column DAC
//==============================================================================

module wl_code_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [7:0] CODE,
    input  logic       FAST,
    input  logic       PD,
    output logic [7:0] D,
    output logic       FASTQ
);

    logic       clock_enable;
    logic       gated_clk;
    logic [7:0] code_q;

    // Clock gate
    // The kit's latch-based gate is instantiated by hand, because PD may
    // change at any time and a plain AND gate would pass a short clock pulse
    // when PD falls with CLK high.
    assign clock_enable = ~PD;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // Code and mode flops
    always_ff @(posedge gated_clk or negedge RST_N) begin
        if (!RST_N) begin
            code_q <= 8'd0;
            FASTQ  <= 1'b0;
        end else if (LOAD) begin
            code_q <= CODE;
            FASTQ  <= FAST;
        end
    end

    // Every leg at VREFL while powered down
    assign D = PD ? 8'd0 : code_q;

endmodule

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

    logic       gated_clk;
    logic [7:0] code_q;

    // Clock gate
    // The kit's latch-based gate is instantiated by hand, so that PD can
    // change at any time without a short clock pulse reaching the flops.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (~PD),
        .GCLK (gated_clk)
    );

    // Reset leaves code 0 in the low-power mode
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

//==============================================================================
// wl_code_reg.sv  code and mode register of the column DAC
//==============================================================================

module wl_code_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [7:0] CODE,
    input  logic       FAST,
    output logic [7:0] D,
    output logic       FASTQ
);

    // Reset leaves code 0 in the low-power mode
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            D     <= 8'd0;
            FASTQ <= 1'b0;
        end else if (LOAD) begin
            D     <= CODE;
            FASTQ <= FAST;
        end
    end

endmodule

*==============================================================================
* wl_dac.spice  8-bit column DAC top cell
*==============================================================================

.subckt wl_dac VDD VSS VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------

Xreg CLK RST_N LOAD CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD
+ D7 D6 D5 D4 D3 D2 D1 D0 FASTQ VDD VSS wl_code_reg

Xladder D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD VSS wl_ladder

Xbuffer LADDER OUT IBIAS FASTQ PD VDD VSS wl_buffer

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
* D bus and FASTQ run about 60 um and 150 um of met2 from the register to the
* ladder drivers and the bias block. LADDER is kept short beside the buffer
* input. The reference rails run the length of the ladder.

Cw_d7     D7      VSS  6f
Cw_d6     D6      VSS  6f
Cw_d5     D5      VSS  6f
Cw_d4     D4      VSS  6f
Cw_d3     D3      VSS  6f
Cw_d2     D2      VSS  6f
Cw_d1     D1      VSS  6f
Cw_d0     D0      VSS  6f
Cw_fastq  FASTQ   VSS  15f
Cw_ladder LADDER  VSS  3f
Cw_vrefh  VREFH   VSS  20f
Cw_vrefl  VREFL   VSS  20f
Cw_ibias  IBIAS   VSS  10f
Cw_out    OUT     VSS  10f

.ends wl_dac

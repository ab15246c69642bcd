*==============================================================================
* wl_buffer.spice  gain-of-two output buffer
*==============================================================================

.subckt wl_buffer IN OUT IBIAS FASTQ PD VDD VSS

*------------------------------------------------------------------------------
* Bias, OTA and divider
*------------------------------------------------------------------------------

XBIAS IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD VSS wl_bias
XOTA  IN FB OUT VBP VBPC VBN VBNC PD KICK VDD VSS wl_ota
XFB   OUT FB VSS wl_feedback

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------

CWFB  FB   VSS  2f
CWVBP VBP  VSS  4f
CWVBN VBN  VSS  4f

.ends wl_buffer

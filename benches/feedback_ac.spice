feedback_ac: feedback factor of wl_feedback loaded by the wl_ota input, up to 30 MHz
*==============================================================================
* feedback_ac.spice  divider gain and phase against 0.5
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

VDD   VDD  0    {vdd}
IB    0    IBIAS {ibias}
VFQ   FQS  0    {vdd}
RFQ   FQS  FASTQ 100
VPD   PD   0    0

*------------------------------------------------------------------------------
* Divider driven at OUT, FB loaded by the biased OTA input
*------------------------------------------------------------------------------

VOUT  OUT  0    DC 0.4 AC 1
XFB   OUT  FB   0 wl_feedback
CWFB  FB   0    2f

XBIAS IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias
XOTA  INP FB OUTX VBP VBPC VBN VBNC PD KICK VDD 0 wl_ota
CL    OUTX 0    4p

* DC servo on INP holds OUTX near the OUT level (SV = 1.5 level - OUTX), and
* CSV grounds INP for AC, as in the opened loop.
VREF  REF  0    0.6
ESV   SV   REF  OUTX 0 -1
LSV   SV   INP  1e9
CSV   INP  0    1

*------------------------------------------------------------------------------
* Worst gain and phase error of v(FB)/v(OUT), 1 kHz to 30 MHz
*------------------------------------------------------------------------------

.control
set num_threads=1
set worst_gain = 0
set worst_phase = 0

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach level 0.2 0.6
    alter @vout[dc] = 2*$level
    alter @vref[dc] = 3*$level
    op
    echo "outx_v = $&v(outx)"
    ac dec 40 1k 30meg
    let beta = v(fb)/v(out)
    let gain_pct = vecmax(abs(mag(beta)/0.5 - 1))*100
    let phase_deg = vecmax(abs(cph(beta)))*180/pi
    let beta_30m = mag(beta[length(beta) - 1])
    let out_level = 2*$level
    echo "fast = $mode"
    echo "level_v = $&out_level"
    echo "beta_30mhz = $&beta_30m"
    echo "fb_gain_error_pct = $&gain_pct"
    echo "fb_phase_deg = $&phase_deg"
    if gain_pct > $worst_gain
      set worst_gain = "$&gain_pct"
    end
    if phase_deg > $worst_phase
      set worst_phase = "$&phase_deg"
    end
  end
end

echo "fb_gain_error_worst_pct = $worst_gain"
echo "fb_phase_worst_deg = $worst_phase"
.endc

.end

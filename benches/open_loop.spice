open_loop: wl_ota with wl_bias, divider and 4 pF, open-loop DC gain over OUT 0.4 to 1.2 V, both modes
*==============================================================================
* open_loop.spice  open-loop DC gain across the output range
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
* OTA loaded by its divider and the column line
*------------------------------------------------------------------------------

XBIAS IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias
XOTA  INP INN OUT VBP VBPC VBN VBNC PD KICK VDD 0 wl_ota
XFB   OUT FB 0 wl_feedback
CL    OUT  0    4p

VINP  INS  0    DC 0.4 AC 1
RINP  INS  INP  10k

* DC servo: LS closes the loop at DC only and CS holds INN at AC ground, so
* the AC run from INP to OUT is the open-loop gain with the real load.
LS    FB   INN  1e9
CS    INN  0    1

*------------------------------------------------------------------------------
* Gain at 1 Hz for each output level and mode
*------------------------------------------------------------------------------

.control
set num_threads=1
set worst = 1000

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach level 0.2 0.3 0.4 0.5 0.6
    alter @vinp[dc] = $level
    op
    echo "fast = $mode"
    echo "level_v = $&v(out)"
    ac lin 1 1 1
    let gain_db = db(mag(v(out)/(v(inp) - v(inn))))
    if gain_db < $worst
      set worst = "$&gain_db"
    end
    if $mode = 1
      echo "gain_fast_db = $&gain_db"
    else
      echo "gain_low_power_db = $&gain_db"
    end
  end
end

echo "dc_gain_db = $worst"
.endc

.end

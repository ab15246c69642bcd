ota_gain: wl_ota open-loop gain and unity-gain frequency, fast mode, wl_bias, divider and 4 pF
*==============================================================================
* ota_gain.spice  open-loop gain of the buffer core alone
*==============================================================================

.include spice/wl_bias.spice
.include spice/wl_feedback.spice

*------------------------------------------------------------------------------
* Supplies and bias, fast mode
*------------------------------------------------------------------------------

VDD   VDD  0    {vdd}
IB    0    IBIAS {ibias}
VFQ   FQS  0    {vdd}
RFQ   FQS  FASTQ 100
VPD   PD   0    0

*------------------------------------------------------------------------------
* Core loaded by its divider and the column line
*------------------------------------------------------------------------------

XBIAS IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias
XDUT  INP INN OUT VBP VBPC VBN VBNC PD KICK VDD 0 wl_ota
XFB   OUT FB 0 wl_feedback
CL    OUT  0    4p

VINP  INS  0    DC 0.4 AC 1
RINP  INS  INP  10k

* DC servo: LS closes the loop at DC only and CS holds INN at AC ground
LS    FB   INN  1e9
CS    INN  0    1

*------------------------------------------------------------------------------
* Gain and unity-gain frequency at three output levels
*------------------------------------------------------------------------------

.control
set num_threads=1
set worst_gain = 1000
set worst_ugf = 1e6

foreach level 0.2 0.4 0.6
  alter @vinp[dc] = $level
  ac dec 20 1 1g
  let gain = mag(v(out)/(v(inp) - v(inn)))
  let gain_db = db(gain[0])
  let ugf = -1
  meas ac ugf when gain=1 fall=1
  if ugf < 0
    echo "error: no unity-gain crossing at input $level"
    quit 1
  end
  let ugf_mhz = ugf/1e6
  let out_level = 2*$level
  echo "fast = 1"
  echo "level_v = $&out_level"
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  if gain_db < $worst_gain
    set worst_gain = "$&gain_db"
  end
  if ugf_mhz < $worst_ugf
    set worst_ugf = "$&ugf_mhz"
  end
end

echo "ota_gain_db = $worst_gain"
echo "ota_ugf_mhz = $worst_ugf"
.endc

.end

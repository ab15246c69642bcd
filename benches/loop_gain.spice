loop_gain: wl_buffer loop gain by double injection at INN, divider and 4 pF on
*==============================================================================
* loop_gain.spice  buffer loop gain and phase margin
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

VDD   VDD  0    {vdd}
IB    0    IBIAS {ibias}
VFQ   FQS  0    {vdd}
RFQ   FQS  FASTQ 100

*------------------------------------------------------------------------------
* Input through the ladder's output resistance
*------------------------------------------------------------------------------

VIN   INS  0    0.2
RIN   INS  IN   10k

*------------------------------------------------------------------------------
* Buffer, opened at INN for injection
*------------------------------------------------------------------------------

* Same instances and wire loads as wl_buffer, with the injection between FB
* and INN. VINJ carries v(INN) - v(FB), and IINJ drives into INN.
XBIAS IBIAS FASTQ VBP VBPC VBN VBNC VDD 0 wl_bias
XOTA  IN INN OUT VBP VBPC VBN VBNC VDD 0 wl_ota
XFB   OUT FB 0 wl_feedback
CWFB  FB   0    2f
CWVBP VBP  0    4f
CWVBN VBN  0    4f

VINJ  INN  FB   DC 0 AC 1
IINJ  0    INN  DC 0 AC 0

CL    OUT  0    4p

*------------------------------------------------------------------------------
* Two injections per case, then T = (Tv Ti - 1) / (Tv + Ti + 2)
*------------------------------------------------------------------------------

.control
set num_threads=1

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach level 0.2 0.6
    alter @vin[dc] = $level

    * voltage injection
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 1k 2g
    let tv = -v(fb)/v(inn)
    set vplot = $curplot

    * current injection; i(vinj) flows from INN to FB
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1k 2g
    let ix = -i(vinj)
    let ti = -ix/(ix + 1)

    let tv2 = {$vplot}.tv
    let loop = (tv2*ti - 1)/(tv2 + ti + 2)
    let loop_mag = mag(loop)
    let loop_deg = cph(loop)*180/pi

    * a failed meas keeps the old value, so reset both first
    let ugf = -1
    let phase_ugf = -1000
    meas ac ugf when loop_mag=1 fall=1
    meas ac phase_ugf find loop_deg at=ugf
    if ugf < 0
      echo "error: no unity-gain crossing, fast $mode, in $level"
      quit 1
    end
    if phase_ugf < -900
      echo "error: phase not found, fast $mode, in $level"
      quit 1
    end

    let pm = 180 + phase_ugf
    let out_level = 2*$level
    let dc_loop_db = db(loop_mag[0])
    let ugf_mhz = ugf/1e6
    echo "fast = $mode"
    echo "level_v = $&out_level"
    if $mode = 1
      echo "pm_fast_deg = $&pm"
      echo "ugf_fast_mhz = $&ugf_mhz"
    else
      echo "pm_low_power_deg = $&pm"
      echo "ugf_low_power_mhz = $&ugf_mhz"
    end
    echo "loop_1khz_db = $&dc_loop_db"
  end
end
.endc

.end

loop_gain: wl_buffer loop gain by double injection at INN, fed by wl_ladder, 4 pF
*==============================================================================
* loop_gain.spice  buffer loop gain, phase and gain margin
*==============================================================================

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------

VDD   VDD   0      {vdd}
VRH   VRHS  0      {vrefh}
RRH   VRHS  VREFH  10
VRL   VRLS  0      {vrefl}
RRL   VRLS  VREFL  10
IB    0     IBIAS  {ibias}
VFQ   FQS   0      {vdd}
RFQ   FQS   FASTQ  100
VPD   PD    0      0

*------------------------------------------------------------------------------
* Code inputs
*------------------------------------------------------------------------------

VD0   S0    0      0
VD1   S1    0      0
VD2   S2    0      0
VD3   S3    0      0
VD4   S4    0      0
VD5   S5    0      0
VD6   S6    0      0
VD7   S7    0      0
RD0   S0    D0     100
RD1   S1    D1     100
RD2   S2    D2     100
RD3   S3    D3     100
RD4   S4    D4     100
RD5   S5    D5     100
RD6   S6    D6     100
RD7   S7    D7     100

*------------------------------------------------------------------------------
* Ladder
*------------------------------------------------------------------------------

XLAD  D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL IN VDD 0 wl_ladder

*------------------------------------------------------------------------------
* Buffer, opened at INN for injection
*------------------------------------------------------------------------------

* Same instances and wire loads as wl_buffer, with the injection between FB
* and INN. VINJ carries v(INN) - v(FB), and IINJ drives into INN.
XBIAS IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias
XOTA  IN INN OUT VBP VBPC VBN VBNC PD KICK VDD 0 wl_ota
XFB   OUT FB 0 wl_feedback
CWFB  FB    0      2f
CWVBP VBP   0      4f
CWVBN VBN   0      4f

VINJ  INN   FB     DC 0 AC 1
IINJ  0     INN    DC 0 AC 0

CL    OUT   0      4p

*------------------------------------------------------------------------------
* Two injections per case, then T = (Tv Ti - 1) / (Tv + Ti + 2)
*------------------------------------------------------------------------------

.csparam high = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set worst_crossings = 0
set worst_margin = 1000

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach code 0 255
    * A failed analysis leaves the last plot current, so every plot of the
    * last case goes first and the second analysis starts from const.
    destroy all
    let level = high*$code/255
    foreach bit 0 1 2 3 4 5 6 7
      alter vd$bit dc = $&level
    end

    * voltage injection
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 1k 2g
    let tv = -v(fb)/v(inn)
    set vplot = $curplot

    * current injection; i(vinj) flows from INN to FB
    setplot const
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1k 2g
    let ix = -i(vinj)
    let ti = -ix/(ix + 1)

    let tv2 = {$vplot}.tv
    let loop = (tv2*ti - 1)/(tv2 + ti + 2)
    let loop_mag = mag(loop)
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    wrdata loop_gain_fast{$mode}_code{$code}.txt loop_db loop_deg

    * a failed meas keeps the old value, so reset both first
    let ugf = -1
    let phase_ugf = -1000
    meas ac ugf when loop_mag=1 fall=1
    meas ac phase_ugf find loop_deg at=ugf
    if ugf < 0
      echo "error: no unity-gain crossing, fast $mode, code $code"
      quit 1
    end
    if phase_ugf < -900
      echo "error: phase not found, fast $mode, code $code"
      quit 1
    end

    * crossings counted from sign changes over the whole sweep to 2 GHz
    let last = length(loop_mag) - 1
    let before = last - 1
    let above = loop_mag gt 1
    let changes = abs(above[1,last] - above[0,before])
    let unity = floor(mean(changes)*length(changes) + 0.5)
    let beyond = loop_deg lt -180
    let changes = abs(beyond[1,last] - beyond[0,before])
    let phase_180 = floor(mean(changes)*length(changes) + 0.5)

    let pm = 180 + phase_ugf
    let out_level = 0.4 + $code*0.4/128
    let dc_loop_db = loop_db[0]
    let ugf_mhz = ugf/1e6
    echo "fast = $mode"
    echo "code = $code"
    echo "level_v = $&out_level"
    if $mode = 1
      echo "pm_fast_deg = $&pm"
      echo "ugf_fast_mhz = $&ugf_mhz"
    else
      echo "pm_low_power_deg = $&pm"
      echo "ugf_low_power_mhz = $&ugf_mhz"
    end
    echo "loop_1khz_db = $&dc_loop_db"
    echo "unity_crossings = $&unity"
    echo "phase_180_crossings = $&phase_180"
    if unity > $worst_crossings
      set worst_crossings = "$&unity"
    end

    * gain margin: the smallest distance below 0 dB at any -180 degree crossing
    if phase_180 = 0
      echo "no -180 degree crossing up to 2 GHz, fast $mode, code $code"
    else
      let index = 1
      while index <= phase_180
        let at_180 = -1
        meas ac at_180 when loop_deg=-180 cross=$&index
        if at_180 < 0
          echo "error: -180 degree crossing $&index not found, fast $mode, code $code"
          quit 1
        end
        let db_180 = 1000
        meas ac db_180 find loop_db at=at_180
        if db_180 > 999
          echo "error: loop gain at -180 degrees not found, fast $mode, code $code"
          quit 1
        end
        let margin = -db_180
        echo "gain_margin_db = $&margin"
        if margin < $worst_margin
          set worst_margin = "$&margin"
        end
        let index = index + 1
      end
    end
  end
end

echo "unity_crossings_worst = $worst_crossings"
if $worst_margin < 999
  echo "gain_margin_worst_db = $worst_margin"
else
  echo "no -180 degree crossing up to 2 GHz in any mode or code"
end
.endc

.end

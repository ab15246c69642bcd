* linearity: 256-code DC sweep of wl_ladder and wl_buffer, fast mode, and three codes in low-power mode
*==============================================================================
* linearity.spice  static transfer of ladder and buffer
*==============================================================================

.include spice/wl_ladder.spice
.include spice/wl_buffer.spice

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
* Ladder and buffer
*------------------------------------------------------------------------------

XLAD  D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD 0 wl_ladder
XBUF  LADDER OUT IBIAS FASTQ PD VDD 0 wl_buffer
CL    OUT   0      4p

*------------------------------------------------------------------------------
* Sweep
*------------------------------------------------------------------------------

.csparam high = {vdd}

.control
set num_threads=1
set noaskquit

* The buffer's operating point needs gmin stepping at every code, so the
* direct Newton attempt is skipped to save about a quarter of the run.
option noopiter

* Loop variables live in the constant plot because every op opens a new plot,
* which is destroyed once its level has been copied out.
setplot const
let levels = vector(256)*0 - 1

let code = 0
while code < 256
  let bits = code
  let bit = 0
  while bit < 8
    let level = high*(bits - 2*floor(bits/2))
    let bits = floor(bits/2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.levels[code] = v(out)
  destroy
  setplot const
  let code = code + 1
end

* Low-power mode at codes 0, 128 and 255, for the offset and the shift
* between the modes at a held code
alter vfq dc = 0
let held = vector(3)
let held[1] = 128
let held[2] = 255
let low_levels = vector(3)*0 - 1
let index = 0
while index < 3
  let bits = held[index]
  let bit = 0
  while bit < 8
    let level = high*(bits - 2*floor(bits/2))
    let bits = floor(bits/2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.low_levels[index] = v(out)
  destroy
  setplot const
  let index = index + 1
end

* codes left at -1 V failed to solve, and the post script rejects them
set wr_vecnames
set wr_singlescale
setplot new
let code = vector(256)
let out = const.levels
setscale code
wrdata linearity_out.txt out
setplot new
let code = const.held
let out = const.low_levels
setscale code
wrdata linearity_low_power.txt out
echo "fast = 1"
.endc

.end

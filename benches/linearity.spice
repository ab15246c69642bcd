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

* Each bit is taken from the swept CODE level, so that one .dc steps the
* whole code and every point starts from the solution of the code before it.
* The half LSB rounds CODE, because its solved level carries round-off (a
* source at 127.5 was read as 127.4999999999 at fast).
VCODE CODE  0      0
BD0   S0    0      V = {vdd}*(floor((v(code)+0.5)/1)   - 2*floor((v(code)+0.5)/2))
BD1   S1    0      V = {vdd}*(floor((v(code)+0.5)/2)   - 2*floor((v(code)+0.5)/4))
BD2   S2    0      V = {vdd}*(floor((v(code)+0.5)/4)   - 2*floor((v(code)+0.5)/8))
BD3   S3    0      V = {vdd}*(floor((v(code)+0.5)/8)   - 2*floor((v(code)+0.5)/16))
BD4   S4    0      V = {vdd}*(floor((v(code)+0.5)/16)  - 2*floor((v(code)+0.5)/32))
BD5   S5    0      V = {vdd}*(floor((v(code)+0.5)/32)  - 2*floor((v(code)+0.5)/64))
BD6   S6    0      V = {vdd}*(floor((v(code)+0.5)/64)  - 2*floor((v(code)+0.5)/128))
BD7   S7    0      V = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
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

.control
set num_threads=1
set noaskquit

* The cold solves need gmin stepping, so their direct Newton attempt is skipped
option noopiter

* The run's .spiceinit sets ngbehavior=hsa, and in HSPICE mode ngspice solves
* every .dc point from scratch, which this buffer only does with gmin stepping.
* ngspice reads the mode again each time a file is sourced, so it is cleared
* here, after the netlist was read in hsa mode, and restored after the sweeps.
set behaviour = "$ngbehavior"
unset ngbehavior
echo "*ng_script" > compat_mode.ngs
source compat_mode.ngs

* Fast mode, all 256 codes
setplot const
let levels = vector(256)*0 - 1
dc vcode 0 255 1
let swept = length(v(out))
let code = 0
while code < swept
  let const.levels[code] = v(out)[code]
  let code = code + 1
end
destroy
setplot const

* Low-power mode at codes 0, 128 and 255, for the offset and the shift
* between the modes at a held code
alter vfq dc = 0
let held = vector(3)
let held[1] = 128
let held[2] = 255
let low_levels = vector(3)*0 - 1
let index = 0
while index < 3
  let value = held[index]
  alter vcode dc = $&value
  op
  let const.low_levels[index] = v(out)
  destroy
  setplot const
  let index = index + 1
end

set ngbehavior = "$behaviour"
source compat_mode.ngs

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

ladder_step: wl_ladder code 0 to 255 into the buffer input, settling and time constant
*==============================================================================
* ladder_step.spice  full-scale step of the ladder alone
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
* Code 0 to 255 at 20 ns, one source for all bits
*------------------------------------------------------------------------------

VD    DS    0      PWL(0 0 20n 0 20.2n {vdd})
RD0   DS    D0     100
RD1   DS    D1     100
RD2   DS    D2     100
RD3   DS    D3     100
RD4   DS    D4     100
RD5   DS    D5     100
RD6   DS    D6     100
RD7   DS    D7     100

*------------------------------------------------------------------------------
* Ladder, loaded by the buffer input
*------------------------------------------------------------------------------

XLAD  D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD 0 wl_ladder
XBUF  LADDER OUT IBIAS FASTQ PD VDD 0 wl_buffer
CL    OUT   0      4p

*------------------------------------------------------------------------------
* Settling to 0.8 mV and the tail time constant
*------------------------------------------------------------------------------

.control
set num_threads=1
save ladder vdd d7 xlad.dn7 xlad.dp7
tran 0.02n 320n 0 0.1n

let supply = v(vdd)[0]
let vrefl_level = v(ladder)[0]
let half = 0.5*supply
let gate_on = 0.9*supply
let gate_off = 0.1*supply
meas tran final avg v(ladder) from=300n to=320n
let error = abs(v(ladder) - final)

* a failed meas keeps its old value, so every result is preset to -1
let input_edge = -1
let gate_high = -1
let gate_low = -1
let last_out = -1
let tail_start = -1
let tail_end = -1
meas tran input_edge when v(d7)=$&half rise=1
meas tran gate_low when v(xlad.dn7)=$&gate_off fall=1
meas tran gate_high when v(xlad.dp7)=$&gate_on rise=1
meas tran last_out when error=0.8m cross=last from=20n
meas tran tail_start when error=40m cross=last from=20n
meas tran tail_end when error=4m cross=last from=20n
if input_edge < 0 | gate_high < 0 | gate_low < 0
  echo "error: the MSB drivers never switched"
  quit 1
end
if last_out < 0 | tail_start < 0 | tail_end < 0
  echo "error: LADDER never settled"
  quit 1
end

* The time constant is fitted from 10% down to 1% of the step. Below that
* the buffer input kicks back while OUT slews, which is no ladder mode.
let settle_ns = (last_out - input_edge)*1e9
let tau_ns = (tail_end - tail_start)/ln(10)*1e9
let driver_ns = (gate_high - input_edge)*1e9
let break_ns = (gate_low - input_edge)*1e9
echo "fast = 1"
echo "level_low_v = $&vrefl_level"
echo "level_high_v = $&final"
echo "ladder_settle_ns = $&settle_ns"
echo "ladder_tau_ns = $&tau_ns"
echo "driver_on_ns = $&driver_ns"
echo "driver_off_ns = $&break_ns"
.endc

.end

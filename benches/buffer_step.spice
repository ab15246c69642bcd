buffer_step: wl_buffer full-scale steps through 10 kohm into 4 pF, both modes
*==============================================================================
* buffer_step.spice  closed-loop full-scale settling of the buffer
*==============================================================================

.include spice/wl_buffer.spice

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

VDD   VDD  0    {vdd}
IB    0    IBIAS {ibias}
VFQ   FQS  0    {vdd}
RFQ   FQS  FASTQ 100
VPD   PD   0    0

*------------------------------------------------------------------------------
* Code 0 to 255 and back, through the ladder's output resistance
*------------------------------------------------------------------------------

VIN   INS  0    PWL(0 0.2 100n 0.2 100.2n 0.5984375 700n 0.5984375 700.2n 0.2)
RIN   INS  IN   10k

XDUT  IN OUT IBIAS FASTQ PD VDD 0 wl_buffer
CL    OUT  0    4p

*------------------------------------------------------------------------------
* Settling to 1.6 mV of the final value, each edge
*------------------------------------------------------------------------------

.control
set num_threads=1
save out in

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  tran 0.1n 1300n 0 0.1n

  * settled levels from the last 40 ns before each edge
  meas tran top avg v(out) from=660n to=700n
  meas tran bottom avg v(out) from=1260n to=1300n
  let err_up = abs(v(out) - top)
  let err_down = abs(v(out) - bottom)

  * a failed meas keeps the old value, so reset both first
  let last_up = -1
  let last_down = -1
  meas tran last_up when err_up=1.6m cross=last from=100n to=700n
  meas tran last_down when err_down=1.6m cross=last from=700n to=1300n
  if last_up < 0
    echo "error: rising edge never settles, fast $mode"
    quit 1
  end
  if last_down < 0
    echo "error: falling edge never settles, fast $mode"
    quit 1
  end

  let up_ns = (last_up - 100n)*1e9
  let down_ns = (last_down - 700n)*1e9
  let step_v = top - bottom
  echo "fast = $mode"
  echo "level_low_v = 0.4"
  echo "level_high_v = 1.197"
  echo "step_v = $&step_v"
  if $mode = 1
    echo "settle_up_fast_ns = $&up_ns"
    echo "settle_down_fast_ns = $&down_ns"
  else
    echo "settle_up_low_power_ns = $&up_ns"
    echo "settle_down_low_power_ns = $&down_ns"
  end
end
.endc

.end

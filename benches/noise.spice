noise: wl_buffer output noise 1 Hz to 10 MHz at codes 0, 128 and 255, both modes
*==============================================================================
* noise.spice  integrated output noise of the buffer
*==============================================================================

.include spice/wl_buffer.spice

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

VDD   VDD  0    {vdd}
IB    0    IBIAS {ibias}
VFQ   FQS  0    {vdd}
RFQ   FQS  FASTQ 100

*------------------------------------------------------------------------------
* Input through a noisy 10 kohm, the ladder's output resistance
*------------------------------------------------------------------------------

VIN   INS  0    DC 0.2 AC 1
RIN   INS  IN   10k

XDUT  IN OUT IBIAS FASTQ VDD 0 wl_buffer
CL    OUT  0    4p

*------------------------------------------------------------------------------
* Integrated output noise, worst case printed
*------------------------------------------------------------------------------

.control
set num_threads=1
set worst = 0

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach level 0.2 0.4 0.5984375
    alter @vin[dc] = $level
    noise v(out) vin dec 20 1 10meg 1

    * the per-device totals show that the kit's poly units are noisy
    let poly = 0
    foreach unit rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rg8
      let poly = poly + onoise_total_r.xdut.xfb.x{$unit}.rbody^2 + onoise_total_r.xdut.xfb.x{$unit}.rhead^2
    end
    let poly_uv = sqrt(poly)*1e6
    let ladder_uv = onoise_total_rin*1e6
    let total_uv = onoise_total*1e6
    if poly_uv < 30
      echo "error: divider units make no noise ($&poly_uv uV)"
      quit 1
    end

    let out_level = 2*$level
    echo "fast = $mode"
    echo "level_v = $&out_level"
    echo "divider_noise_uv = $&poly_uv"
    echo "ladder_noise_uv = $&ladder_uv"
    echo "noise_uv = $&total_uv"
    if total_uv > $worst
      set worst = "$&total_uv"
    end
  end
end

echo "noise_worst_uv = $worst"
.endc

.end

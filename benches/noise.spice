noise: wl_ladder and wl_buffer output noise 1 Hz to 10 MHz at codes 0, 128 and 255, both modes
*==============================================================================
* noise.spice  integrated output noise of ladder and buffer
*==============================================================================

.include spice/wl_buffer.spice

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------

VDD   VDD   0      {vdd}
VRH   VRHS  0      DC {vrefh} AC 1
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
XDUT  LADDER OUT IBIAS FASTQ PD VDD 0 wl_buffer
CL    OUT   0      4p

*------------------------------------------------------------------------------
* Integrated output noise, worst case printed
*------------------------------------------------------------------------------

.csparam high = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set worst = 0

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach code 0 128 255
    * a failed analysis leaves the last plot current, so it goes first
    destroy all
    let bits = $code
    let bit = 0
    while bit < 8
      let level = high*(bits - 2*floor(bits/2))
      let bits = floor(bits/2)
      alter vd$&bit dc = $&level
      let bit = bit + 1
    end

    * VRH is only the reference of the input-referred figure, which is unused
    noise v(out) vrh dec 20 1 10meg 1

    * onoise_spectrum is in the plot before the totals, so step back to write it
    setplot previous
    wrdata noise_fast{$mode}_code{$code}.txt onoise_spectrum
    setplot next

    * the per-device totals show that the kit's poly units are noisy
    let poly = 0
    foreach unit rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rg8
      let poly = poly + onoise_total_r.xdut.xfb.x{$unit}.rbody^2 + onoise_total_r.xdut.xfb.x{$unit}.rhead^2
    end
    let ladder = 0
    foreach unit rs0 rs1 rs2 rs3 rs4 rs5 rs6 rta rtb r0a r0b r1a r1b r2a r2b r3a r3b r4a r4b r5a r5b r6a r6b r7a r7b
      let ladder = ladder + onoise_total_r.xlad.x{$unit}.rbody^2 + onoise_total_r.xlad.x{$unit}.rhead^2
    end
    let poly_uv = sqrt(poly)*1e6
    let ladder_uv = sqrt(ladder)*1e6
    let total_uv = onoise_total*1e6
    if poly_uv < 30
      echo "error: divider units make no noise ($&poly_uv uV)"
      quit 1
    end
    if ladder_uv < 30
      echo "error: ladder units make no noise ($&ladder_uv uV)"
      quit 1
    end

    let out_level = 0.4 + $code*0.4/128
    echo "fast = $mode"
    echo "code = $code"
    echo "level_v = $&out_level"
    echo "divider_noise_uv = $&poly_uv"
    echo "ladder_noise_uv = $&ladder_uv"
    echo "noise_uv = $&total_uv"
    if total_uv > $worst
      set worst = "$&total_uv"
      set worst_mode = $mode
      set worst_level = "$&out_level"
    end
  end
end

echo "noise_worst_uv = $worst"
echo "noise_worst_fast = $worst_mode"
echo "noise_worst_level_v = $worst_level"
.endc

.end

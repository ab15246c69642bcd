headroom_op: Vds - Vdsat of every wl_ota and wl_bias device at codes 0 and 255, both modes
*==============================================================================
* headroom_op.spice  saturation margins of the buffer devices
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
* Buffer at a static code
*------------------------------------------------------------------------------

VIN   INS  0    0.2
RIN   INS  IN   10k

XDUT  IN OUT IBIAS FASTQ PD VDD 0 wl_buffer
CL    OUT  0    4p

*------------------------------------------------------------------------------
* Margins in mV, worst printed separately for the output stage
*------------------------------------------------------------------------------
* Devices are read by instance name, which an extracted core renumbers, so
* this bench runs with --schematic.

.control
set num_threads=1

set nfet = msky130_fd_pr__nfet_01v8
set plvt = msky130_fd_pr__pfet_01v8_lvt
set core = ( xota.xm10.$plvt xota.xm1a1.$plvt xota.xm1a2.$plvt xota.xm1b1.$plvt xota.xm1b2.$plvt xota.xm6a.$nfet xota.xm6b.$nfet xota.xm2a.$nfet xota.xm2b.$nfet xota.xm3a.$plvt xota.xm3b.$plvt xota.xm7a.$plvt xota.xm7b.$plvt )
set output = ( xota.xm4.$nfet xota.xm5.$plvt )
set bias = ( xbias.xmr.$nfet xbias.xmm0.$nfet xbias.xmpd.$plvt xbias.xmpn.$plvt xbias.xmnn.$nfet xbias.xmpc.$plvt xbias.xmnc.$nfet xbias.xmpp.$plvt xbias.xmnp.$nfet )

set worst = 10000
set worst_output = 10000

foreach mode 1 0
  * VFQ starts at {vdd}, so only the low-power pass moves it
  if $mode = 0
    alter @vfq[dc] = 0
  end
  foreach level 0.2 0.6
    alter @vin[dc] = $level
    op
    echo "fast = $mode"
    echo "level_v = $&v(out)"
    print v(xdut.xota.s) v(xdut.xota.xa) v(xdut.xota.xb) v(xdut.xota.v1) v(xdut.xota.ya) v(xdut.xota.yb) v(xdut.xota.g)
    print v(xdut.vbp) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc)

    foreach dev $core $bias
      let margin = (@m.xdut.{$dev}[vds] - @m.xdut.{$dev}[vdsat])*1e3
      echo "margin $dev: $&margin mV"
      if margin < $worst
        set worst = "$&margin"
      end
    end

    * the switched fast units are off in low-power mode
    if $mode = 1
      let margin = (@m.xdut.xbias.xmm1.{$nfet}[vds] - @m.xdut.xbias.xmm1.{$nfet}[vdsat])*1e3
      echo "margin xbias.xmm1: $&margin mV"
      if margin < $worst
        set worst = "$&margin"
      end
    end

    * and the second VBPC diode is off in fast mode
    if $mode = 0
      let margin = (@m.xdut.xbias.xmpl.{$plvt}[vds] - @m.xdut.xbias.xmpl.{$plvt}[vdsat])*1e3
      echo "margin xbias.xmpl: $&margin mV"
      if margin < $worst
        set worst = "$&margin"
      end
    end

    foreach dev $output
      let margin = (@m.xdut.{$dev}[vds] - @m.xdut.{$dev}[vdsat])*1e3
      echo "margin $dev: $&margin mV"
      if margin < $worst_output
        set worst_output = "$&margin"
      end
    end
  end
end

echo "headroom_min_mv = $worst"
echo "output_headroom_min_mv = $worst_output"
.endc

.end

ota_op: wl_ota operating point in the gain-of-two loop, fast mode, OUT 0.8 V
*==============================================================================
* ota_op.spice  OTA operating point, gm and CB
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
* Input at code 128 through the ladder's output resistance
*------------------------------------------------------------------------------

VIN   INS  0    0.4
RIN   INS  IN   10k

XDUT  IN OUT IBIAS FASTQ PD VDD 0 wl_buffer
CL    OUT  0    4p

*------------------------------------------------------------------------------
* Operating point, gm, CB and branch currents
*------------------------------------------------------------------------------
* Devices are read by instance name, which an extracted core renumbers, so
* this bench runs with --schematic.

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set plvt = msky130_fd_pr__pfet_01v8_lvt

op
echo "fast = 1"
echo "level_v = $&v(out)"

* transconductances
let gm1_us = (@m.xdut.xota.xm1a1.{$plvt}[gm] + @m.xdut.xota.xm1a2.{$plvt}[gm])*1e6
let gm2_us = @m.xdut.xota.xm2a.{$nfet}[gm]*1e6
let gm3_us = @m.xdut.xota.xm3a.{$plvt}[gm]*1e6
let gm4_us = @m.xdut.xota.xm4.{$nfet}[gm]*1e6
let gm6_us = @m.xdut.xota.xm6a.{$nfet}[gm]*1e6
let gm7_us = @m.xdut.xota.xm7a.{$plvt}[gm]*1e6
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm3_us = $&gm3_us"
echo "gm4_us = $&gm4_us"
echo "gm6_us = $&gm6_us"
echo "gm7_us = $&gm7_us"

* the same in siemens, under the names the design script reads
let gm1 = gm1_us*1e-6
let gm2 = gm2_us*1e-6
let gm3 = gm3_us*1e-6
let gm4 = gm4_us*1e-6
let gm6 = gm6_us*1e-6
let gm7 = gm7_us*1e-6
echo "gm1 = $&gm1"
echo "gm2 = $&gm2"
echo "gm3 = $&gm3"
echo "gm4 = $&gm4"
echo "gm6 = $&gm6"
echo "gm7 = $&gm7"

* CB: drains of M2A and M3A (intrinsic, junction, overlap), gate of M4, wire
let cb_m2_ff = (@m.xdut.xota.xm2a.{$nfet}[cdd] + @m.xdut.xota.xm2a.{$nfet}[capbd] + @m.xdut.xota.xm2a.{$nfet}[cgdo])*1e15
let cb_m3_ff = (@m.xdut.xota.xm3a.{$plvt}[cdd] + @m.xdut.xota.xm3a.{$plvt}[capbd] + @m.xdut.xota.xm3a.{$plvt}[cgdo])*1e15
let cb_m4_ff = @m.xdut.xota.xm4.{$nfet}[cgg]*1e15
let cb_ff = cb_m2_ff + cb_m3_ff + cb_m4_ff + 4
echo "cb_m2_ff = $&cb_m2_ff"
echo "cb_m3_ff = $&cb_m3_ff"
echo "cb_m4_ff = $&cb_m4_ff"
echo "cb_ff = $&cb_ff"
let cb = cb_ff*1e-15
echo "cb = $&cb"

* drain currents at the same operating point, for gm/Id
let id1_ua = (abs(@m.xdut.xota.xm1a1.{$plvt}[id]) + abs(@m.xdut.xota.xm1a2.{$plvt}[id]))*1e6
let id2_ua = abs(@m.xdut.xota.xm2a.{$nfet}[id])*1e6
let id3_ua = abs(@m.xdut.xota.xm3a.{$plvt}[id])*1e6
let id4_ua = abs(@m.xdut.xota.xm4.{$nfet}[id])*1e6
echo "id1_ua = $&id1_ua"
echo "id2_ua = $&id2_ua"
echo "id3_ua = $&id3_ua"
echo "id4_ua = $&id4_ua"

* CB without the Miller part: cgg of M4 is intrinsic only, so its source and
* bulk overlaps are added and its gate-drain part, which bridges V1 and OUT,
* is printed apart
let cb_m4_gs_ff = (@m.xdut.xota.xm4.{$nfet}[cgg] + @m.xdut.xota.xm4.{$nfet}[cgd] + @m.xdut.xota.xm4.{$nfet}[cgso] + @m.xdut.xota.xm4.{$nfet}[cgbo])*1e15
let cgd4_ff = (@m.xdut.xota.xm4.{$nfet}[cgdo] - @m.xdut.xota.xm4.{$nfet}[cgd])*1e15
let cb_core_ff = cb_m2_ff + cb_m3_ff + cb_m4_gs_ff
echo "cb_m4_gs_ff = $&cb_m4_gs_ff"
echo "cgd4_ff = $&cgd4_ff"
echo "cb_core_ff = $&cb_core_ff"

* folding node XA: drains of M1A and M6A, source of M2A
let cxa_m1_ff = (@m.xdut.xota.xm1a1.{$plvt}[cdd] + @m.xdut.xota.xm1a1.{$plvt}[capbd] + @m.xdut.xota.xm1a1.{$plvt}[cgdo] + @m.xdut.xota.xm1a2.{$plvt}[cdd] + @m.xdut.xota.xm1a2.{$plvt}[capbd] + @m.xdut.xota.xm1a2.{$plvt}[cgdo])*1e15
let cxa_m6_ff = (@m.xdut.xota.xm6a.{$nfet}[cdd] + @m.xdut.xota.xm6a.{$nfet}[capbd] + @m.xdut.xota.xm6a.{$nfet}[cgdo])*1e15
let cxa_m2_ff = (@m.xdut.xota.xm2a.{$nfet}[css] + @m.xdut.xota.xm2a.{$nfet}[capbs] + @m.xdut.xota.xm2a.{$nfet}[cgso])*1e15
let cxa_ff = cxa_m1_ff + cxa_m6_ff + cxa_m2_ff
echo "cxa_m1_ff = $&cxa_m1_ff"
echo "cxa_m6_ff = $&cxa_m6_ff"
echo "cxa_m2_ff = $&cxa_m2_ff"
echo "cxa_ff = $&cxa_ff"

* cascode node YA: source of M3A, drain of M7A
let cya_m3_ff = (@m.xdut.xota.xm3a.{$plvt}[css] + @m.xdut.xota.xm3a.{$plvt}[capbs] + @m.xdut.xota.xm3a.{$plvt}[cgso])*1e15
let cya_m7_ff = (@m.xdut.xota.xm7a.{$plvt}[cdd] + @m.xdut.xota.xm7a.{$plvt}[capbd] + @m.xdut.xota.xm7a.{$plvt}[cgdo])*1e15
let cya_ff = cya_m3_ff + cya_m7_ff
echo "cya_m3_ff = $&cya_m3_ff"
echo "cya_m7_ff = $&cya_m7_ff"
echo "cya_ff = $&cya_ff"

* mirror node G: gates of M7A and M7B, drains of M2B and M3B
let cg_m7_ff = (@m.xdut.xota.xm7a.{$plvt}[cgg] + @m.xdut.xota.xm7a.{$plvt}[cgso] + @m.xdut.xota.xm7a.{$plvt}[cgdo] + @m.xdut.xota.xm7b.{$plvt}[cgg] + @m.xdut.xota.xm7b.{$plvt}[cgso] + @m.xdut.xota.xm7b.{$plvt}[cgdo])*1e15
let cg_cascode_ff = (@m.xdut.xota.xm2b.{$nfet}[cdd] + @m.xdut.xota.xm2b.{$nfet}[capbd] + @m.xdut.xota.xm2b.{$nfet}[cgdo] + @m.xdut.xota.xm3b.{$plvt}[cdd] + @m.xdut.xota.xm3b.{$plvt}[capbd] + @m.xdut.xota.xm3b.{$plvt}[cgdo])*1e15
let cg_ff = cg_m7_ff + cg_cascode_ff
echo "cg_m7_ff = $&cg_m7_ff"
echo "cg_cascode_ff = $&cg_cascode_ff"
echo "cg_ff = $&cg_ff"

* Ca and Cs at the corner's MIM values
let ca_ff = @c.xdut.xota.xca.c1[capacitance]*1e15
let cs_ff = @c.xdut.xota.xcs.c1[capacitance]*1e15
echo "ca_ff = $&ca_ff"
echo "cs_ff = $&cs_ff"

* branch currents from a transient, since a failed op would pass silently
save @m.xdut.xota.xm10.{$plvt}[id] @m.xdut.xota.xm6a.{$nfet}[id] @m.xdut.xota.xm2a.{$nfet}[id]
save @m.xdut.xota.xm2b.{$nfet}[id] @m.xdut.xota.xm5.{$plvt}[id] @m.xdut.xota.xm4.{$nfet}[id] vdd#branch out
tran 1n 2u
let i_tail = @m.xdut.xota.xm10.{$plvt}[id]
let i_m6 = @m.xdut.xota.xm6a.{$nfet}[id]
let i_branch = @m.xdut.xota.xm2a.{$nfet}[id]
let i_mirror = @m.xdut.xota.xm2b.{$nfet}[id]
let i_m5 = @m.xdut.xota.xm5.{$plvt}[id]
let i_m4 = @m.xdut.xota.xm4.{$nfet}[id]
let i_vdd = -i(vdd)
meas tran i_tail_a avg i_tail from=1.5u to=2u
meas tran i_m6_a avg i_m6 from=1.5u to=2u
meas tran i_branch_a avg i_branch from=1.5u to=2u
meas tran i_mirror_a avg i_mirror from=1.5u to=2u
meas tran i_m5_a avg i_m5 from=1.5u to=2u
meas tran i_m4_a avg i_m4 from=1.5u to=2u
meas tran i_vdd_a avg i_vdd from=1.5u to=2u
meas tran out_v avg v(out) from=1.5u to=2u

* every current is positive in a working bias, so a failed meas shows up
let i_tail_ua = abs(i_tail_a)*1e6
let i_m6_ua = abs(i_m6_a)*1e6
let i_branch_ua = abs(i_branch_a)*1e6
let i_mirror_ua = abs(i_mirror_a)*1e6
let i_m5_ua = abs(i_m5_a)*1e6
let i_m4_ua = abs(i_m4_a)*1e6
let i_vdd_ua = i_vdd_a*1e6
let i_first_stage_ua = i_tail_ua + i_branch_ua + i_mirror_ua
let i_bias_ua = i_vdd_ua - i_first_stage_ua - i_m5_ua
echo "i_tail_ua = $&i_tail_ua"
echo "i_m6_ua = $&i_m6_ua"
echo "i_branch_ua = $&i_branch_ua"
echo "i_mirror_ua = $&i_mirror_ua"
echo "i_first_stage_ua = $&i_first_stage_ua"
echo "i_m5_ua = $&i_m5_ua"
echo "i_m4_ua = $&i_m4_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_vdd_ua = $&i_vdd_ua"

* supply current of the buffer in low-power mode, for the power budget
alter @vfq[dc] = 0
tran 1n 4u
let i_vdd_low = -i(vdd)
meas tran i_vdd_low_a avg i_vdd_low from=3u to=4u
let i_vdd_low_power_ua = i_vdd_low_a*1e6
echo "fast = 0"
echo "i_vdd_low_power_ua = $&i_vdd_low_power_ua"
.endc

.end

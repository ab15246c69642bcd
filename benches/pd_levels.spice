pd_levels: wl_dac gate nodes of wl_bias and wl_ota after 20 us of power-down, schematic
*==============================================================================
* pd_levels.spice  gate levels after a long power-down
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* Code 200 is loaded in fast mode and PD rises 400 ns later, so every node
* goes into power-down from its operating point. The clock stops 100 ns after
* PD rises, and the levels are read 20 us after PD.

.param load  = 400n
.param sleep = 800n
.param pause = {sleep + 101n}

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------

Vvdd   VDD      0     PWL(0 0 100n {vdd})
Vvrefh refh_src 0     {vrefh}
Rvrefh refh_src VREFH 10
Vvrefl refl_src 0     {vrefl}
Rvrefl refl_src VREFL 10
Iibias 0        IBIAS {ibias}

*------------------------------------------------------------------------------
* Logic sources
*------------------------------------------------------------------------------
* Code 200 is 11001000.

Vclk  clk_run  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vgate clk_gate 0 PWL(0 1 {pause} 1 {pause+tedge} 0)
Bclk  clk_src  0 V = v(clk_run) * v(clk_gate)
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PWL(0 0 {load} 0 {load+tedge} {vdd} {load+tclk-tedge} {vdd} {load+tclk} 0)
Rload load_src LOAD 100
Vfast fast_src 0 {vdd}
Rfast fast_src FAST 100
Vone  one_src  0 {vdd}
Rcode7 one_src  CODE7 100
Rcode6 one_src  CODE6 100
Rcode5 0        CODE5 100
Rcode4 0        CODE4 100
Rcode3 one_src  CODE3 100
Rcode2 0        CODE2 100
Rcode1 0        CODE1 100
Rcode0 0        CODE0 100
Vpd   pd_src   0 PWL(0 0 {sleep} 0 {sleep+tedge} {vdd})
Rpd   pd_src   PD 100

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Levels
*------------------------------------------------------------------------------
* Every node that drives a transistor gate in wl_bias or wl_ota, other than
* inside the kit cells, is read 20 us after PD rises.

.control
set num_threads=1
tran 5n 21000n

let loaded = -1
meas tran loaded find v(OUT) at=790n
let loaded_v = loaded
echo loaded_v = $&loaded_v
let pd_vdd_v = -1
meas tran pd_vdd_v find v(VDD) at=20800n
echo pd_vdd_v = $&pd_vdd_v

let pd_out_v = -1
meas tran pd_out_v find v(OUT) at=20800n
echo pd_out_v = $&pd_out_v
let pd_ladder_v = -1
meas tran pd_ladder_v find v(xdac.LADDER) at=20800n
echo pd_ladder_v = $&pd_ladder_v
let pd_fb_v = -1
meas tran pd_fb_v find v(xdac.xbuffer.FB) at=20800n
echo pd_fb_v = $&pd_fb_v
let pd_pd_v = -1
meas tran pd_pd_v find v(PD) at=20800n
echo pd_pd_v = $&pd_pd_v
let pd_ibias_v = -1
meas tran pd_ibias_v find v(IBIAS) at=20800n
echo pd_ibias_v = $&pd_ibias_v
let pd_gm_v = -1
meas tran pd_gm_v find v(xdac.xbuffer.xbias.GM) at=20800n
echo pd_gm_v = $&pd_gm_v
let pd_gf_v = -1
meas tran pd_gf_v find v(xdac.xbuffer.xbias.GF) at=20800n
echo pd_gf_v = $&pd_gf_v
let pd_fastq_v = -1
meas tran pd_fastq_v find v(xdac.FASTQ) at=20800n
echo pd_fastq_v = $&pd_fastq_v
let pd_fastb_v = -1
meas tran pd_fastb_v find v(xdac.xbuffer.xbias.FASTB) at=20800n
echo pd_fastb_v = $&pd_fastb_v
let pd_bias_pdb_v = -1
meas tran pd_bias_pdb_v find v(xdac.xbuffer.xbias.PDB) at=20800n
echo pd_bias_pdb_v = $&pd_bias_pdb_v
let pd_dr_v = -1
meas tran pd_dr_v find v(xdac.xbuffer.xbias.DR) at=20800n
echo pd_dr_v = $&pd_dr_v
let pd_pb_v = -1
meas tran pd_pb_v find v(xdac.xbuffer.xbias.PB) at=20800n
echo pd_pb_v = $&pd_pb_v
let pd_p_v = -1
meas tran pd_p_v find v(xdac.xbuffer.xbias.P) at=20800n
echo pd_p_v = $&pd_p_v
let pd_pbd_v = -1
meas tran pd_pbd_v find v(xdac.xbuffer.xbias.PBD) at=20800n
echo pd_pbd_v = $&pd_pbd_v
let pd_bg_v = -1
meas tran pd_bg_v find v(xdac.xbuffer.xbias.BG) at=20800n
echo pd_bg_v = $&pd_bg_v
let pd_kick_v = -1
meas tran pd_kick_v find v(xdac.xbuffer.KICK) at=20800n
echo pd_kick_v = $&pd_kick_v
let pd_vbp_v = -1
meas tran pd_vbp_v find v(xdac.xbuffer.VBP) at=20800n
echo pd_vbp_v = $&pd_vbp_v
let pd_vbpc_v = -1
meas tran pd_vbpc_v find v(xdac.xbuffer.VBPC) at=20800n
echo pd_vbpc_v = $&pd_vbpc_v
let pd_vbn_v = -1
meas tran pd_vbn_v find v(xdac.xbuffer.VBN) at=20800n
echo pd_vbn_v = $&pd_vbn_v
let pd_vbnc_v = -1
meas tran pd_vbnc_v find v(xdac.xbuffer.VBNC) at=20800n
echo pd_vbnc_v = $&pd_vbnc_v
let pd_v1_v = -1
meas tran pd_v1_v find v(xdac.xbuffer.xota.V1) at=20800n
echo pd_v1_v = $&pd_v1_v
let pd_g_v = -1
meas tran pd_g_v find v(xdac.xbuffer.xota.G) at=20800n
echo pd_g_v = $&pd_g_v
let pd_ota_pdb_v = -1
meas tran pd_ota_pdb_v find v(xdac.xbuffer.xota.PDB) at=20800n
echo pd_ota_pdb_v = $&pd_ota_pdb_v
.endc

.end

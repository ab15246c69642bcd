mode_step_currents: wl_ota folding branch and tail currents through the DAC's mode changes, schematic
*==============================================================================
* mode_step_currents.spice  folding currents through the mode changes
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* The reset state (code 0, low-power mode) has 0.8 us to power up. Then 255
* is loaded with FAST 0 to 1, and 0 with FAST 1 to 0. Code 128 is then held
* while FAST alone goes 0 to 1 and back. Inputs change 5 ns ahead of the
* rising CLK edge that takes them.

.param first = 1000n
.param load1 = {first + 300n}
.param load2 = {load1 + 700n}
.param load3 = {load2 + 500n}
.param load4 = {load3 + 400n}

.param code0 = 255
.param code1 = 0
.param code2 = 128

.subckt mode_step_bit out index=0
Vbit src 0 PWL(0 0
+ {first} 0                       {first+tedge} {vdd*bit(code0,index)}
+ {load1} {vdd*bit(code0,index)}  {load1+tedge} {vdd*bit(code1,index)}
+ {load2} {vdd*bit(code1,index)}  {load2+tedge} {vdd*bit(code2,index)})
Rsrc src out 100
.ends mode_step_bit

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
* LOAD pulses every 100 ns from the first load on. Repeated loads of the same
* code and mode change nothing.

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PULSE(0 {vdd} {first} {tedge} {tedge} {tclk-tedge} 100n)
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 {first} 0 {first+tedge} {vdd}
+ {load1} {vdd} {load1+tedge} 0
+ {load3} 0     {load3+tedge} {vdd}
+ {load4} {vdd} {load4+tedge} 0)
Rfast fast_src FAST 100
Vpd   pd_src   0 0
Rpd   pd_src   PD 100

Xcode7 CODE7 mode_step_bit index=7
Xcode6 CODE6 mode_step_bit index=6
Xcode5 CODE5 mode_step_bit index=5
Xcode4 CODE4 mode_step_bit index=4
Xcode3 CODE3 mode_step_bit index=3
Xcode2 CODE2 mode_step_bit index=2
Xcode1 CODE1 mode_step_bit index=1
Xcode0 CODE0 mode_step_bit index=0

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.control
set num_threads=1
save OUT @m.xdac.xbuffer.xota.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xdac.xbuffer.xota.xm2b.msky130_fd_pr__nfet_01v8[id] @m.xdac.xbuffer.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xbuffer.xota.xm6a.msky130_fd_pr__nfet_01v8[id] @m.xdac.xbuffer.xota.xm6b.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 2880n
let m2a = 1e6*@m.xdac.xbuffer.xota.xm2a.msky130_fd_pr__nfet_01v8[id]
let m2b = 1e6*@m.xdac.xbuffer.xota.xm2b.msky130_fd_pr__nfet_01v8[id]
let tail = 1e6*@m.xdac.xbuffer.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
let sinka = 1e6*@m.xdac.xbuffer.xota.xm6a.msky130_fd_pr__nfet_01v8[id]
let sinkb = 1e6*@m.xdac.xbuffer.xota.xm6b.msky130_fd_pr__nfet_01v8[id]
let m2min = m2a*(m2a le m2b) + m2b*(m2a gt m2b)
let sinkmin = sinka*(sinka le sinkb) + sinkb*(sinka gt sinkb)
let margin = sinkmin - tail

* The step of 255 with FAST 0 to 1, the step of 0 with FAST 1 to 0, and the
* FAST-only loads at code 128
meas tran step_m2_min_ua min m2min from=1000n to=1250n
meas tran step_sink_margin_ua min margin from=1000n to=1250n
meas tran step_tail_max_ua max tail from=1000n to=1250n
meas tran fall_m2_min_ua min m2min from=1300n to=1950n
meas tran fall_sink_margin_ua min margin from=1300n to=1950n
meas tran only_m2_min_ua min m2min from=2500n to=2880n
meas tran only_sink_margin_ua min margin from=2500n to=2880n
meas tran only_tail_max_ua max tail from=2500n to=2880n
.endc

.end

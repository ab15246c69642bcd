mode_step: wl_dac mode changes with and without a code step, 4 pF
*==============================================================================
* mode_step.spice  settling and disturbance of DAC mode changes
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
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD
tran 0.5n 3500n
wrdata mode_step_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD)
.endc

.end

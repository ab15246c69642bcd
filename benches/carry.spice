carry: wl_dac major carry 127 to 128 and back in fast mode, 4 pF
*==============================================================================
* carry.spice  major-carry glitch of the DAC
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* Code 127 is loaded in fast mode once the reset state has powered up, then
* 128 and 127 again. Each carry gets 150 ns, five times its settling time.

.param first = 500n
.param rise  = 700n
.param fall  = 850n

.param code0 = 127
.param code1 = 128
.param code2 = 127

.subckt carry_bit out index=0
Vbit src 0 PWL(0 0
+ {first} 0                       {first+tedge} {vdd*bit(code0,index)}
+ {rise}  {vdd*bit(code0,index)}  {rise+tedge}  {vdd*bit(code1,index)}
+ {fall}  {vdd*bit(code1,index)}  {fall+tedge}  {vdd*bit(code2,index)})
Rsrc src out 100
.ends carry_bit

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
* Inputs change on falling CLK edges, 5 ns ahead of the rising edge that
* takes them, and LOAD pulses every 50 ns from the first load on.

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PULSE(0 {vdd} {first} {tedge} {tedge} {tclk-tedge} 50n)
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 {first} 0 {first+tedge} {vdd})
Rfast fast_src FAST 100
Vpd   pd_src   0 0
Rpd   pd_src   PD 100

Xcode7 CODE7 carry_bit index=7
Xcode6 CODE6 carry_bit index=6
Xcode5 CODE5 carry_bit index=5
Xcode4 CODE4 carry_bit index=4
Xcode3 CODE3 carry_bit index=3
Xcode2 CODE2 carry_bit index=2
Xcode1 CODE1 carry_bit index=1
Xcode0 CODE0 carry_bit index=0

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* The glitch lasts a few ns, so the step is held to 0.2 ns.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD
tran 0.2n 1000n
wrdata carry_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD)
.endc

.end

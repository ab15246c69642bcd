top: wl_dac from a VDD ramp and reset, codes through the register in both modes
*==============================================================================
* top.spice  whole-DAC function from power-up, both modes
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

*------------------------------------------------------------------------------
* Code schedule
*------------------------------------------------------------------------------
* Ten codes in fast mode, then six in low-power mode. Fast holds are 2.5
* times the fast-mode limit, and low-power holds of 500 ns are over the
* low-power limit and twice the slowest low-power step, the mode change into
* low-power mode. Both mode changes come with a full-scale step: the first
* load takes the reset state (code 0, low-power mode) to code 255 with FAST
* high, and the first low-power load goes back to code 0. The first load
* comes 0.7 us after reset is released, so the reset state can be sampled
* once the buffer has powered up. Last, the held code 200 is loaded again
* with FAST high and then low, which changes the mode alone.

.param first = 900n
.param fhold = 250n
.param lhold = 500n
.param lfirst = {first + 10 * fhold}
.param mfirst = {lfirst + 6 * lhold}

.param fcode0 = 255
.param fcode1 = 0
.param fcode2 = 127
.param fcode3 = 128
.param fcode4 = 1
.param fcode5 = 64
.param fcode6 = 170
.param fcode7 = 85
.param fcode8 = 254
.param fcode9 = 255

.param lcode0 = 0
.param lcode1 = 255
.param lcode2 = 128
.param lcode3 = 127
.param lcode4 = 85
.param lcode5 = 200

.subckt top_code_bit out index=0
Vbit src 0 PWL(0 0
+ {first}            0                        {first+tedge}            {vdd*bit(fcode0,index)}
+ {first+1*fhold}    {vdd*bit(fcode0,index)}  {first+1*fhold+tedge}    {vdd*bit(fcode1,index)}
+ {first+2*fhold}    {vdd*bit(fcode1,index)}  {first+2*fhold+tedge}    {vdd*bit(fcode2,index)}
+ {first+3*fhold}    {vdd*bit(fcode2,index)}  {first+3*fhold+tedge}    {vdd*bit(fcode3,index)}
+ {first+4*fhold}    {vdd*bit(fcode3,index)}  {first+4*fhold+tedge}    {vdd*bit(fcode4,index)}
+ {first+5*fhold}    {vdd*bit(fcode4,index)}  {first+5*fhold+tedge}    {vdd*bit(fcode5,index)}
+ {first+6*fhold}    {vdd*bit(fcode5,index)}  {first+6*fhold+tedge}    {vdd*bit(fcode6,index)}
+ {first+7*fhold}    {vdd*bit(fcode6,index)}  {first+7*fhold+tedge}    {vdd*bit(fcode7,index)}
+ {first+8*fhold}    {vdd*bit(fcode7,index)}  {first+8*fhold+tedge}    {vdd*bit(fcode8,index)}
+ {first+9*fhold}    {vdd*bit(fcode8,index)}  {first+9*fhold+tedge}    {vdd*bit(fcode9,index)}
+ {lfirst}           {vdd*bit(fcode9,index)}  {lfirst+tedge}           {vdd*bit(lcode0,index)}
+ {lfirst+1*lhold}   {vdd*bit(lcode0,index)}  {lfirst+1*lhold+tedge}   {vdd*bit(lcode1,index)}
+ {lfirst+2*lhold}   {vdd*bit(lcode1,index)}  {lfirst+2*lhold+tedge}   {vdd*bit(lcode2,index)}
+ {lfirst+3*lhold}   {vdd*bit(lcode2,index)}  {lfirst+3*lhold+tedge}   {vdd*bit(lcode3,index)}
+ {lfirst+4*lhold}   {vdd*bit(lcode3,index)}  {lfirst+4*lhold+tedge}   {vdd*bit(lcode4,index)}
+ {lfirst+5*lhold}   {vdd*bit(lcode4,index)}  {lfirst+5*lhold+tedge}   {vdd*bit(lcode5,index)})
Rsrc src out 100
.ends top_code_bit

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
* takes them. LOAD pulses every 50 ns, so each code is loaded several times
* while it is held, and LOAD low in between exercises the hold path.

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PULSE(0 {vdd} {first} {tedge} {tedge} {tclk-tedge} 50n)
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 {first} 0 {first+tedge} {vdd} {lfirst} {vdd} {lfirst+tedge} 0
+ {mfirst} 0 {mfirst+tedge} {vdd} {mfirst+fhold} {vdd} {mfirst+fhold+tedge} 0)
Rfast fast_src FAST 100
Vpd   pd_src   0 0
Rpd   pd_src   PD 100

Xcode7 CODE7 top_code_bit index=7
Xcode6 CODE6 top_code_bit index=6
Xcode5 CODE5 top_code_bit index=5
Xcode4 CODE4 top_code_bit index=4
Xcode3 CODE3 top_code_bit index=3
Xcode2 CODE2 top_code_bit index=2
Xcode1 CODE1 top_code_bit index=1
Xcode0 CODE0 top_code_bit index=0

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* top_post decodes each load from the logic waveforms and judges OUT at the
* end of its hold, and times power-up from VDD. The run ends one low-power
* hold after the last load.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD
tran 1n 7150n
wrdata top_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD)
.endc

.end

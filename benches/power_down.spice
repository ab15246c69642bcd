power_down: wl_dac wake-up and stored state, PD high from power-up and two PD cycles
*==============================================================================
* power_down.spice  wake-up and stored state of the DAC
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* PD is high from power-up, with a load of 170 in fast mode while it is high,
* and falls at 0.3 us: OUT must settle at the reset state, code 0 in the
* low-power mode. Code 200 is then loaded in fast mode and held through a
* power-down, with a load of 55 in low-power mode ignored during it. Last,
* code 255 in low-power mode is held through a power-down. Each wake-up gets
* 1.4 us, so one of up to 1.05 us ends inside the share of its window that
* the post script accepts as settled.

.param ignored1 = 250n
.param wake1    = 300n
.param load2    = 1700n
.param sleep2   = 2000n
.param ignored2 = 2200n
.param wake2    = 2400n
.param load3    = 3800n
.param sleep3   = 4200n
.param wake3    = 4600n

.param code1 = 170
.param code2 = 200
.param code3 = 55
.param code4 = 255

.subckt power_down_bit out index=0
Vbit src 0 PWL(0 0
+ {ignored1} 0                       {ignored1+tedge} {vdd*bit(code1,index)}
+ {load2}    {vdd*bit(code1,index)}  {load2+tedge}    {vdd*bit(code2,index)}
+ {ignored2} {vdd*bit(code2,index)}  {ignored2+tedge} {vdd*bit(code3,index)}
+ {load3}    {vdd*bit(code3,index)}  {load3+tedge}    {vdd*bit(code4,index)})
Rsrc src out 100
.ends power_down_bit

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
* takes them. PD follows VDD up, so it is high from power-up.

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PWL(0 0
+ {ignored1} 0 {ignored1+tedge} {vdd} {ignored1+tclk-tedge} {vdd} {ignored1+tclk} 0
+ {load2}    0 {load2+tedge}    {vdd} {load2+tclk-tedge}    {vdd} {load2+tclk}    0
+ {ignored2} 0 {ignored2+tedge} {vdd} {ignored2+tclk-tedge} {vdd} {ignored2+tclk} 0
+ {load3}    0 {load3+tedge}    {vdd} {load3+tclk-tedge}    {vdd} {load3+tclk}    0)
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 {ignored1} 0 {ignored1+tedge} {vdd} {ignored2} {vdd} {ignored2+tedge} 0)
Rfast fast_src FAST 100
Vpd   pd_src   0 PWL(0 0 100n {vdd}
+ {wake1}  {vdd} {wake1+tedge}  0 {sleep2} 0 {sleep2+tedge} {vdd}
+ {wake2}  {vdd} {wake2+tedge}  0 {sleep3} 0 {sleep3+tedge} {vdd}
+ {wake3}  {vdd} {wake3+tedge}  0)
Rpd   pd_src   PD 100

Xcode7 CODE7 power_down_bit index=7
Xcode6 CODE6 power_down_bit index=6
Xcode5 CODE5 power_down_bit index=5
Xcode4 CODE4 power_down_bit index=4
Xcode3 CODE3 power_down_bit index=3
Xcode2 CODE2 power_down_bit index=2
Xcode1 CODE1 power_down_bit index=1
Xcode0 CODE0 power_down_bit index=0

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* power_down_post judges each wake-up and the stored state from the waveform.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST PD CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD
tran 1n 6000n
wrdata power_down_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(PD) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD)
.endc

.end

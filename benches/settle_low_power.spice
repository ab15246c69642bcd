settle_low_power: wl_dac full-scale steps 0 to 255 to 0 in low-power mode, 4 pF
*==============================================================================
* settle_low_power.spice  full-scale settling of the DAC, low-power mode
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n
.param first = 300n
.param hold  = 1000n
.param mode  = 0

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
* VDD ramps up with RST_N low, so the run starts from a known register state
* and needs no operating point of the latches.

Vvdd   VDD      0     PWL(0 0 100n {vdd})
Vvrefh refh_src 0     {vrefh}
Rvrefh refh_src VREFH 10
Vvrefl refl_src 0     {vrefl}
Rvrefl refl_src VREFL 10
Iibias 0        IBIAS {ibias}

*------------------------------------------------------------------------------
* Logic sources
*------------------------------------------------------------------------------
* Inputs change on falling CLK edges, the register takes them on the rising
* edge 5 ns later. LOAD is high around one edge each hold.

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PULSE(0 {vdd} {first} {tedge} {tedge} {tclk-tedge} {hold})
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 200n 0 {200n+tedge} {mode*vdd})
Rfast fast_src FAST 100
Vpd   pd_src   0 0
Rpd   pd_src   PD 100

* code 0, then 255, then 0, one hold each
Vcode code_src 0 PWL(0 0 {first+hold} 0 {first+hold+tedge} {vdd}
+ {first+2*hold} {vdd} {first+2*hold+tedge} 0)
Rcode7 code_src CODE7 100
Rcode6 code_src CODE6 100
Rcode5 code_src CODE5 100
Rcode4 code_src CODE4 100
Rcode3 code_src CODE3 100
Rcode2 code_src CODE2 100
Rcode1 code_src CODE1 100
Rcode0 code_src CODE0 100

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* settle_post reads the waveform, finds each load edge and measures the time
* until OUT stays within 1.6 mV of its value at the end of that hold.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD
tran 1n 3300n
wrdata settle_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD)
.endc

.end

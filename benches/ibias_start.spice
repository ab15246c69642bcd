ibias_start: wl_dac with IBIAS late after power-up and missing across a power-down
*==============================================================================
* ibias_start.spice  DAC start-up when IBIAS arrives late
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tedge = 0.2n
.param tbias = 20n

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* VDD is up at 100 ns and code 128 is loaded in fast mode at 305 ns, but
* IBIAS only arrives 2 us after VDD. The code is then held through a
* power-down, IBIAS is turned off while PD is high, and it returns 1 us after
* PD falls (10 ns more, so that the post script's last microsecond without
* IBIAS starts with PD already low). Each arrival gets 1.4 us to settle, as a
* wake-up does. The power-down lasts 5 us, because OUT falls through the
* divider alone there and takes about 4 us at slow_cold to come within 1 mV of
* VSS.

.param load    = 300n
.param arrive1 = 2100n
.param sleep   = 3500n
.param remove  = 3600n
.param wake    = 8500n
.param arrive2 = 9510n

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
* IBIAS_EN (0 or 1) scales the IBIAS source and tells the post script when
* IBIAS is there. With IBIAS_EN at 0 the pin is open.

Vvdd   VDD      0     PWL(0 0 100n {vdd})
Vvrefh refh_src 0     {vrefh}
Rvrefh refh_src VREFH 10
Vvrefl refl_src 0     {vrefl}
Rvrefl refl_src VREFL 10
Vibias IBIAS_EN 0     PWL(0 0 {arrive1} 0 {arrive1+tbias} 1
+ {remove} 1 {remove+tbias} 0 {arrive2} 0 {arrive2+tbias} 1)
Gibias 0        IBIAS IBIAS_EN 0 {ibias}

*------------------------------------------------------------------------------
* Logic sources
*------------------------------------------------------------------------------
* One CLK pulse takes the load, and the clock is stopped otherwise, so the
* VDD current without IBIAS holds no clock current and the long quiet spans
* cost few time steps.

Vclk  clk_src  0 PWL(0 0 {load+5n} 0 {load+5n+tedge} {vdd} {load+10n} {vdd} {load+10n+tedge} 0)
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PWL(0 0 {load} 0 {load+tedge} {vdd} {load+10n} {vdd} {load+10n+tedge} 0)
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 {load} 0 {load+tedge} {vdd})
Rfast fast_src FAST 100
Vpd   pd_src   0 PWL(0 0 {sleep} 0 {sleep+tedge} {vdd} {wake} {vdd} {wake+tedge} 0)
Rpd   pd_src   PD 100

* Code 128
Vmsb  msb_src  0 PWL(0 0 {load} 0 {load+tedge} {vdd})
Rcode7 msb_src CODE7 100
Rcode6 0       CODE6 100
Rcode5 0       CODE5 100
Rcode4 0       CODE4 100
Rcode3 0       CODE3 100
Rcode2 0       CODE2 100
Rcode1 0       CODE1 100
Rcode0 0       CODE0 100

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* ibias_start_post finds each span without IBIAS and each arrival from
* IBIAS_EN, and judges OUT and the VDD current from the waveform.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST PD IBIAS_EN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD i(Vvdd)
tran 1n 10900n
wrdata ibias_start_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(PD) v(IBIAS_EN) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD) i(Vvdd)
.endc

.end

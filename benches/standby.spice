standby: wl_dac VDD and VREFH current with PD high at code 255, clock running and stopped
*==============================================================================
* standby.spice  standby currents of the DAC
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* Code 255 is loaded in fast mode, so every leg would draw reference current
* if D were not held at 0, and PD rises 200 ns later. The clock runs until
* 100 ns after PD rises, stops while the bias nodes settle, runs again for the
* average with the clock running and stops for the last 200 ns.

.param load   = 300n
.param sleep  = 500n
.param pause  = {sleep + 101n}
.param resume = {sleep + 1951n}
.param stop   = {sleep + 2101n}

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
* Only Vvdd is on VDD, and the references are measured at their sources.

Vvdd   VDD      0     PWL(0 0 100n {vdd})
Vvrefh refh_src 0     {vrefh}
Rvrefh refh_src VREFH 10
Vvrefl refl_src 0     {vrefl}
Rvrefl refl_src VREFL 10
Iibias 0        IBIAS {ibias}

*------------------------------------------------------------------------------
* Logic sources
*------------------------------------------------------------------------------
* The clock is stopped and restarted in its low phase.

Vclk  clk_run  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vgate clk_gate 0 PWL(0 1 {pause} 1 {pause+tedge} 0 {resume} 0 {resume+tedge} 1 {stop} 1 {stop+tedge} 0)
Bclk  clk_src  0 V = v(clk_run) * v(clk_gate)
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PWL(0 0 {load} 0 {load+tedge} {vdd} {load+tclk-tedge} {vdd} {load+tclk} 0)
Rload load_src LOAD 100
Vfast fast_src 0 {vdd}
Rfast fast_src FAST 100
Vcode code_src 0 {vdd}
Rcode7 code_src CODE7 100
Rcode6 code_src CODE6 100
Rcode5 code_src CODE5 100
Rcode4 code_src CODE4 100
Rcode3 code_src CODE3 100
Rcode2 code_src CODE2 100
Rcode1 code_src CODE1 100
Rcode0 code_src CODE0 100
Vpd   pd_src   0 PWL(0 0 {sleep} 0 {sleep+tedge} {vdd})
Rpd   pd_src   PD 100

*------------------------------------------------------------------------------
* DAC and load
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

*------------------------------------------------------------------------------
* Run and averages
*------------------------------------------------------------------------------
* Standby is averaged from 2.0 us after PD rises with the clock running, and
* from 2.1 us with it stopped. Each average starts at +1 A, the wrong sign for
* a supply, so a failed measure cannot pass. OUT before PD shows that code
* 255 was loaded.

.control
set num_threads=1
save OUT i(Vvdd) i(Vvrefh)
tran 1n 2800n

let loaded = 0
let standby_clock = 1
let standby = 1
let vrefh_standby = 1
let vrefh_loaded = 1
meas tran loaded        find v(OUT)   at=490n
meas tran vrefh_loaded  avg i(Vvrefh) from=450n to=490n
meas tran standby_clock avg i(Vvdd)   from=2500n to=2600n
meas tran standby       avg i(Vvdd)   from=2650n to=2800n
meas tran vrefh_standby avg i(Vvrefh) from=2650n to=2800n

let loaded_v = loaded
let vrefh_loaded_ua = -1e6 * vrefh_loaded
let standby_clock_ua = -1e6 * standby_clock
let standby_ua = -1e6 * standby
let vrefh_standby_na = -1e9 * vrefh_standby
echo loaded_v = $&loaded_v
echo vrefh_loaded_ua = $&vrefh_loaded_ua
echo standby_clock_ua = $&standby_clock_ua
echo standby_ua = $&standby_ua
echo vrefh_standby_na = $&vrefh_standby_na
.endc

.end

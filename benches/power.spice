power: wl_dac VDD power at codes 0 and 255 in both modes, clock running
*==============================================================================
* power.spice  VDD power of the DAC, both modes, static codes
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* Loads at 305, 805, 1305 and 2305 ns: code 0 and 255 in fast mode, then
* code 0 and 255 in low-power mode. Each average covers the second half of
* its hold, a whole number of clock periods.

.param first = 300n
.param fhold = 500n
.param lhold = 1000n
.param lfirst = {first + 2 * fhold}

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
* Only Vvdd is on VDD. References, IBIAS and the logic sources are bench
* supplies and are not counted.

Vvdd   VDD      0     PWL(0 0 100n {vdd})
Vvrefh refh_src 0     {vrefh}
Rvrefh refh_src VREFH 10
Vvrefl refl_src 0     {vrefl}
Rvrefl refl_src VREFL 10
Iibias 0        IBIAS {ibias}

*------------------------------------------------------------------------------
* Logic sources
*------------------------------------------------------------------------------

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 200n 0 {200n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PULSE(0 {vdd} {first} {tedge} {tedge} {tclk-tedge} {fhold})
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 {first} 0 {first+tedge} {vdd} {lfirst} {vdd} {lfirst+tedge} 0)
Rfast fast_src FAST 100
Vpd   pd_src   0 0
Rpd   pd_src   PD 100

* code 0, 255, 0, 255
Vcode code_src 0 PWL(0 0
+ {first+fhold}  0     {first+fhold+tedge}  {vdd}
+ {lfirst}       {vdd} {lfirst+tedge}       0
+ {lfirst+lhold} 0     {lfirst+lhold+tedge} {vdd})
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
* Run and averages
*------------------------------------------------------------------------------
* Each current starts at +1 A, the wrong sign for a supply, so a failed
* measure gives a negative power that cannot pass.

.control
set num_threads=1
save OUT VDD FAST CODE0 i(Vvdd)
tran 1n 3310n

let supply = 0
meas tran supply find v(VDD) at=1000n
let fast_code_0 = 1
let fast_code_255 = 1
let low_power_code_0 = 1
let low_power_code_255 = 1
meas tran fast_code_0        avg i(Vvdd) from=555n  to=805n
meas tran fast_code_255      avg i(Vvdd) from=1055n to=1305n
meas tran low_power_code_0   avg i(Vvdd) from=1805n to=2305n
meas tran low_power_code_255 avg i(Vvdd) from=2805n to=3305n
meas tran fast_code_0_level_v        find v(OUT) at=805n
meas tran fast_code_255_level_v      find v(OUT) at=1305n
meas tran low_power_code_0_level_v   find v(OUT) at=2305n
meas tran low_power_code_255_level_v find v(OUT) at=3305n

let fast_code_0_mw = -1e3 * supply * fast_code_0
let fast_code_255_mw = -1e3 * supply * fast_code_255
let low_power_code_0_mw = -1e3 * supply * low_power_code_0
let low_power_code_255_mw = -1e3 * supply * low_power_code_255

let fast_mw = fast_code_0_mw
let fast_worst_code = 0
if fast_code_255_mw > fast_mw
  let fast_mw = fast_code_255_mw
  let fast_worst_code = 255
end
let low_power_mw = low_power_code_0_mw
let low_power_worst_code = 0
if low_power_code_255_mw > low_power_mw
  let low_power_mw = low_power_code_255_mw
  let low_power_worst_code = 255
end

echo fast_code_0_mw = $&fast_code_0_mw
echo fast_code_255_mw = $&fast_code_255_mw
echo low_power_code_0_mw = $&low_power_code_0_mw
echo low_power_code_255_mw = $&low_power_code_255_mw
echo fast_worst_code = $&fast_worst_code
echo fast_mw = $&fast_mw
echo low_power_worst_code = $&low_power_worst_code
echo low_power_mw = $&low_power_mw
.endc

.end

pd_out: wl_dac OUT current in power-down with the line driven from outside at 0.4 and 1.2 V
*==============================================================================
* pd_out.spice  OUT in power-down, driven by another source
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n

*------------------------------------------------------------------------------
* Schedule
*------------------------------------------------------------------------------
* Code 200 is loaded in fast mode and PD rises 300 ns later, so every node of
* the buffer goes into power-down from its operating point. Another driver
* then takes the line to 0.4 V and to 1.2 V through 1 kohm. The clock stops
* after the load, because its edges set the time step of the whole run.

.param load    = 400n
.param pause   = 451n
.param sleep   = 700n
.param attach  = 800n
.param high    = 1200n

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
* DAC, load and the other driver
*------------------------------------------------------------------------------
* The driver is 1 kohm to FORCE while ATTACH is 1. A second divider, driven
* the same way, gives the divider's own current at the same levels.

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

Vforce FORCE  0 PWL(0 0.4 {high} 0.4 {high+10n} 1.2)
Vtie   ATTACH 0 PWL(0 0 {attach} 0 {attach+10n} 1)
Vout   OUT    OUTM 0
Bout   OUTM   0 I = v(ATTACH) * (v(OUTM) - v(FORCE)) / 1k
Xref   REF    REFFB 0 wl_feedback
Vref   REF    REFM 0
Bref   REFM   0 I = v(ATTACH) * (v(REFM) - v(FORCE)) / 1k

*------------------------------------------------------------------------------
* Currents
*------------------------------------------------------------------------------
* Each current is averaged over the last 100 ns of its level. The averages
* start at a value no run can give, so a failed measure cannot pass.

.control
set num_threads=1
save OUT REF i(Vout) i(Vref) xdac.xbuffer.xota.v1 xdac.xbuffer.xota.g
tran 1n 1600n

let loaded = -1
let out_low = 1
let out_high = 1
let ref_low = 1
let ref_high = 1
let level_low = -1
let level_high = -1
meas tran loaded     find v(OUT) at=690n
meas tran out_low    avg i(Vout) from=1100n to=1200n
meas tran ref_low    avg i(Vref) from=1100n to=1200n
meas tran level_low  avg v(OUT)  from=1100n to=1200n
meas tran out_high   avg i(Vout) from=1500n to=1600n
meas tran ref_high   avg i(Vref) from=1500n to=1600n
meas tran level_high avg v(OUT)  from=1500n to=1600n
if out_low > 0 | ref_low > 0 | out_high > 0 | ref_high > 0
  echo "error: an OUT current was not measured"
  quit 1
end

* Currents into OUT, and their distance from the divider's own
let loaded_v = loaded
let pd_out_low_v = level_low
let pd_out_high_v = level_high
let pd_out_low_ua = -1e6 * out_low
let pd_out_high_ua = -1e6 * out_high
let pd_divider_low_ua = -1e6 * ref_low
let pd_divider_high_ua = -1e6 * ref_high
let pd_excess_low_ua = -1e6 * (out_low - ref_low)
let pd_excess_high_ua = -1e6 * (out_high - ref_high)
let pd_excess_ua = max(abs(pd_excess_low_ua), abs(pd_excess_high_ua))
echo loaded_v = $&loaded_v
echo pd_out_low_v = $&pd_out_low_v
echo pd_out_high_v = $&pd_out_high_v
echo pd_out_low_ua = $&pd_out_low_ua
echo pd_out_high_ua = $&pd_out_high_ua
echo pd_divider_low_ua = $&pd_divider_low_ua
echo pd_divider_high_ua = $&pd_divider_high_ua
echo pd_excess_low_ua = $&pd_excess_low_ua
echo pd_excess_high_ua = $&pd_excess_high_ua
echo pd_excess_ua = $&pd_excess_ua
.endc

.end

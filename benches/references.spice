references: wl_dac full-scale steps both ways, reference currents, overlap charge and droop
*==============================================================================
* references.spice  reference pin charge of full-scale steps
*==============================================================================

.include spice/wl_buffer.spice
.include spice/wl_dac.spice

.param tclk  = 10n
.param tedge = 0.2n
.param first = 150n
.param hold  = 150n

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
* Xdac sees the normal references. Xequal runs the same steps with both of
* its references at VREFL for the rising step and at VREFH for the falling
* one, so its pins carry the switches' gate charge and no overlap current.
* Its references move together between the two steps.

Vvdd    VDD        0           PWL(0 0 20n {vdd})
Vvrefh  refh_src   0           {vrefh}
Rvrefh  refh_src   VREFH       10
Vvrefl  refl_src   0           {vrefl}
Rvrefl  refl_src   VREFL       10
Iibias  0          IBIAS       {ibias}

Vequalh equalh_src 0           PWL(0 {vrefl} {first+80n} {vrefl} {first+120n} {vrefh})
Requalh equalh_src EQUALH      10
Vequall equall_src 0           PWL(0 {vrefl} {first+80n} {vrefl} {first+120n} {vrefh})
Requall equall_src EQUALL      10
Iequal  0          IBIAS_EQUAL {ibias}

*------------------------------------------------------------------------------
* Logic sources
*------------------------------------------------------------------------------
* Code 0 to 255 is taken on the CLK edge at first + 5 ns, and 255 to 0 one
* hold later.

Vclk  clk_src  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  CLK 100
Vrst  rst_src  0 PWL(0 0 60n 0 {60n+tedge} {vdd})
Rrst  rst_src  RST_N 100
Vload load_src 0 PULSE(0 {vdd} {first} {tedge} {tedge} {tclk-tedge} {hold})
Rload load_src LOAD 100
Vfast fast_src 0 PWL(0 0 60n 0 {60n+tedge} {vdd})
Rfast fast_src FAST 100
Vpd   pd_src   0 0
Rpd   pd_src   PD 100

Vcode code_src 0 PWL(0 0 {first} 0 {first+tedge} {vdd}
+ {first+hold} {vdd} {first+hold+tedge} 0)
Rcode7 code_src CODE7 100
Rcode6 code_src CODE6 100
Rcode5 code_src CODE5 100
Rcode4 code_src CODE4 100
Rcode3 code_src CODE3 100
Rcode2 code_src CODE2 100
Rcode1 code_src CODE1 100
Rcode0 code_src CODE0 100

*------------------------------------------------------------------------------
* DACs and loads
*------------------------------------------------------------------------------

Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac
Cload OUT 0 4p

Xequal VDD 0 EQUALH EQUALL IBIAS_EQUAL CLK RST_N LOAD
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT_EQUAL wl_dac
Cload_equal OUT_EQUAL 0 4p

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* references_post finds the two load edges, integrates each reference current
* over 20 ns from the edge and takes the overlap charge, the peaks and the
* droop at the pins.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT CLK RST_N LOAD FAST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VREFH VREFL EQUALH EQUALL i(Vvrefh) i(Vvrefl) i(Vequalh) i(Vequall)
tran 0.05n 450n 0 0.1n
wrdata references_wave.txt v(OUT) v(CLK) v(RST_N) v(LOAD) v(FAST) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDD) v(VREFH) v(VREFL) v(EQUALH) v(EQUALL) i(Vvrefh) i(Vvrefl) i(Vequalh) i(Vequall)
.endc

.end

wl_code_reg load, hold, asynchronous reset and power-down on transistors
*==============================================================================
* register_step.spice  code register alone, load hold reset and power-down
*==============================================================================

.param tclk = 10n
.param tedge = 0.2n
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

*------------------------------------------------------------------------------
* Code schedule
*------------------------------------------------------------------------------
* Inputs change on falling CLK edges (multiples of tclk), rising edges are at
* tclk/2 past them. Reset is released at 100 ns and asserted again at 157 ns,
* between two rising edges, to show that it does not wait for the clock. PD
* is high from 201 to 232 ns, across a load of code5 that must be ignored, and
* falls between edges so that the stored code returns before the next edge.

.param code1 = 165
.param code2 = 90
.param code3 = 255
.param code4 = 60
.param code5 = 195
.param code6 = 129

.subckt reg_code_bit out index=0
Vbit src 0 PWL(0 0
+ 100n 0          {100n+tedge} {vdd*bit(code1,index)}
+ 110n {vdd*bit(code1,index)} {110n+tedge} {vdd*bit(code2,index)}
+ 140n {vdd*bit(code2,index)} {140n+tedge} {vdd*bit(code3,index)}
+ 180n {vdd*bit(code3,index)} {180n+tedge} {vdd*bit(code4,index)}
+ 210n {vdd*bit(code4,index)} {210n+tedge} {vdd*bit(code5,index)}
+ 240n {vdd*bit(code5,index)} {240n+tedge} {vdd*bit(code6,index)})
Rsrc src out 100
.ends reg_code_bit

*------------------------------------------------------------------------------
* Supply and logic sources
*------------------------------------------------------------------------------

Vvdd VDD 0 PWL(0 0 50n {vdd})
Vvss VSS 0 0

Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src CLK 100

Vrst rst_src 0 PWL(0 0 100n 0 {100n+tedge} {vdd} 157n {vdd} {157n+tedge} 0
+ 170n 0 {170n+tedge} {vdd})
Rrst rst_src RST_N 100

Vload load_src 0 PWL(0 0 100n 0 {100n+tedge} {vdd} 110n {vdd} {110n+tedge} 0
+ 130n 0 {130n+tedge} {vdd} 150n {vdd} {150n+tedge} 0
+ 180n 0 {180n+tedge} {vdd} 190n {vdd} {190n+tedge} 0
+ 210n 0 {210n+tedge} {vdd} 220n {vdd} {220n+tedge} 0
+ 240n 0 {240n+tedge} {vdd} 250n {vdd} {250n+tedge} 0)
Rload load_src LOAD 100

Vfast fast_src 0 PWL(0 0 100n 0 {100n+tedge} {vdd} 110n {vdd} {110n+tedge} 0
+ 140n 0 {140n+tedge} {vdd} 210n {vdd} {210n+tedge} 0)
Rfast fast_src FAST 100
Vpd   pd_src   0 PWL(0 0 201n 0 {201n+tedge} {vdd} 232n {vdd} {232n+tedge} 0)
Rpd   pd_src   PD 100

Xcode7 CODE7 reg_code_bit index=7
Xcode6 CODE6 reg_code_bit index=6
Xcode5 CODE5 reg_code_bit index=5
Xcode4 CODE4 reg_code_bit index=4
Xcode3 CODE3 reg_code_bit index=3
Xcode2 CODE2 reg_code_bit index=2
Xcode1 CODE1 reg_code_bit index=1
Xcode0 CODE0 reg_code_bit index=0

*------------------------------------------------------------------------------
* Register under test
*------------------------------------------------------------------------------

Xreg CLK RST_N LOAD CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD
+ D7 D6 D5 D4 D3 D2 D1 D0 FASTQ VDD VSS wl_code_reg

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* Each D bit drives the first inverter (inv_4) of its ladder leg. FASTQ drives
* an inv_2 and one small switch gate in wl_bias.

Xload7 D7 VSS VSS VDD VDD nload7 sky130_fd_sc_hd__inv_4
Xload6 D6 VSS VSS VDD VDD nload6 sky130_fd_sc_hd__inv_4
Xload5 D5 VSS VSS VDD VDD nload5 sky130_fd_sc_hd__inv_4
Xload4 D4 VSS VSS VDD VDD nload4 sky130_fd_sc_hd__inv_4
Xload3 D3 VSS VSS VDD VDD nload3 sky130_fd_sc_hd__inv_4
Xload2 D2 VSS VSS VDD VDD nload2 sky130_fd_sc_hd__inv_4
Xload1 D1 VSS VSS VDD VDD nload1 sky130_fd_sc_hd__inv_4
Xload0 D0 VSS VSS VDD VDD nload0 sky130_fd_sc_hd__inv_4
Xloadf FASTQ VSS VSS VDD VDD nloadf sky130_fd_sc_hd__inv_2
Cloadf FASTQ VSS 1f

* wire estimates between register and ladder
Cw7 D7 VSS 5f
Cw6 D6 VSS 5f
Cw5 D5 VSS 5f
Cw4 D4 VSS 5f
Cw3 D3 VSS 5f
Cw2 D2 VSS 5f
Cw1 D1 VSS 5f
Cw0 D0 VSS 5f
Cwf FASTQ VSS 10f

*------------------------------------------------------------------------------
* Run and check
*------------------------------------------------------------------------------
* Samples: reset state, load, hold with LOAD low, load, load all ones,
* asynchronous reset before the next rising edge, released reset, load, load
* ignored in power-down (D at 0), wake before an edge, load after wake.

.control
set num_threads=1
save CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 FASTQ VDD
tran 0.25n 255n

compose times  values 98n 113n 128n 143n 153n 164n 178n 193n 218n 234n 248n
compose codes  values 0   165  165  90   255  0    0    60   0    60   129
compose modes  values 0   1    1    0    1    0    0    1    1    1    0

meas tran supply find v(VDD) at=98n
let wrong = 0
let checked = 0
let k = 0
while k < length(times)
  let when = times[k]
  let code = codes[k]
  let index = 0
  foreach node D0 D1 D2 D3 D4 D5 D6 D7
    let level = -1
    meas tran level find v($node) at=$&when
    let want = floor(code / 2^index) - 2 * floor(code / 2^(index + 1))
    if abs(level - want * supply) > 0.1 * supply
      let wrong = wrong + 1
      echo wrong: $node at $&when is $&level, expected $&want
    end
    let checked = checked + 1
    let index = index + 1
  end
  let level = -1
  meas tran level find v(FASTQ) at=$&when
  let want = modes[k]
  if abs(level - want * supply) > 0.1 * supply
    let wrong = wrong + 1
    echo wrong: FASTQ at $&when is $&level, expected $&want
  end
  let checked = checked + 1
  let k = k + 1
end

echo clock_mhz = 100
echo outputs_checked = $&checked
echo register_wrong = $&wrong
.endc

.end

bias_pd: wl_bias standby VDD current and power-down levels, from a VDD ramp with PD high
*==============================================================================
* bias_pd.spice  power-down of the bias block
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
* VDD ramps with PD high. PD falls at 1 us, so the block starts from its
* power-down state, and rises again at 2 us. IBIAS is a bench supply.

Vvdd  VDD  0    PWL(0 0 100n {vdd})
IB    0    IBIAS {ibias}
VPD   PDS  0    PWL(0 {vdd} 1000n {vdd} 1000.2n 0 2000n 0 2000.2n {vdd})
RPD   PDS  PD   100
VFQ   FQS  0    {vdd}
RFQ   FQS  FASTQ 100

*------------------------------------------------------------------------------
* Block and the gate loads of wl_ota
*------------------------------------------------------------------------------

XDUT  IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias
CVBP  VBP  VDD  4.5p
CVBN  VBN  0    3.3p
CVBPC VBPC VDD  0.55p
CVBNC VBNC 0    0.1p

*------------------------------------------------------------------------------
* Levels and currents
*------------------------------------------------------------------------------
* The standby current is averaged from 2 to 3 us after PD rises. Each
* current starts at the wrong sign, so a failed measure cannot pass.

.control
set num_threads=1
save VBP VBN VBPC VBNC KICK xdut.gm PD VDD i(Vvdd)
tran 1n 5000n

let standby = 1
let active = 1
let ramp = 1
meas tran standby avg i(Vvdd) from=4000n to=5000n
meas tran active avg i(Vvdd) from=1800n to=2000n
meas tran ramp avg i(Vvdd) from=500n to=1000n
if standby > 0
  echo "error: standby current not measured"
  quit 1
end
if active > 0
  echo "error: active current not measured"
  quit 1
end
if ramp > 0
  echo "error: current with PD high from power-up not measured"
  quit 1
end

let standby_na = -standby*1e9
let ramp_na = -ramp*1e9
let active_ua = -active*1e6
echo "standby_na = $&standby_na"
echo "powerup_pd_na = $&ramp_na"
echo "active_ua = $&active_ua"

* levels 2.9 us after PD rises
let pd_vbp_v = 0
meas tran pd_vbp_v find v(vbp) at=4900n
let pd_vbpc_v = 0
meas tran pd_vbpc_v find v(vbpc) at=4900n
let pd_vbn_v = 0
meas tran pd_vbn_v find v(vbn) at=4900n
let pd_vbnc_v = 0
meas tran pd_vbnc_v find v(vbnc) at=4900n
let pd_kick_v = 0
meas tran pd_kick_v find v(KICK) at=4900n
let pd_gm_v = 0
meas tran pd_gm_v find v(xdut.gm) at=4900n
echo "pd_vbp_v = $&pd_vbp_v"
echo "pd_vbpc_v = $&pd_vbpc_v"
echo "pd_vbn_v = $&pd_vbn_v"
echo "pd_vbnc_v = $&pd_vbnc_v"
echo "pd_kick_v = $&pd_kick_v"
echo "pd_gm_v = $&pd_gm_v"
.endc

.end

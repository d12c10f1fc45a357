gm_loop bench: local loop of a gm_cell input follower, broken by a probe
* ============================================================================
* gm_loop.sp    phase margin of the super source follower loop
* ============================================================================
* The p follower's loop is broken between M1's drain and the M2/M3 gates,
* the n follower's is closed. The inputs come from 1 kohm at the ladder's
* common mode (vincm), and each output drives 7 pF held there through
* 100 kohm.

.include ../circuits/gm_cell.spice

.param vincm = 1.65
.param probe_v = 0
.param probe_i = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsupply    vdd        0  {vdd}
vbench     bench_vdd  0  {vdd}
ibias_src  bench_vdd  ibias  20u
rbias_src  bench_vdd  ibias  10meg
vpd        pd_drive   0  0
rpd        pd_drive   pd  1k

xbias  ibias pd vbn vbnc vbp vbpc vcmb vbsf vdd 0  bias_gen

* ----------------------------------------------------------------------------
* Cell in the filter's conditions
* ----------------------------------------------------------------------------
vin        in_cm  0  {vincm}
rin_p      in_cm  inp  1k
rin_n      in_cm  inn  1k
vout       out_cm 0  {vincm}
rout_p     outp  out_cm  100k
rout_n     outn  out_cm  100k
cload_p    outp  0  7p
cload_n    outn  0  7p

xcell  inp inn outp outn vcmb vbnc vbp vbpc pd vdd 0 probe_x probe_y xn xn  gm_open
vprobe     probe_y  probe_x  dc 0 ac {probe_v}
iprobe     0  probe_x  dc 0 ac {probe_i}

.include loop_probe.ctl

.control
let phase_margin_deg = 180 + probe_phase_ugf
let ugf_mhz = probe_ugf/1e6
print phase_margin_deg ugf_mhz
.endc
.end

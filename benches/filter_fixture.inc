* ============================================================================
* filter_fixture.inc    supplies, bias, pins and loads of lpf_top
* ============================================================================
* The bench defines the input sources (nodes in_p_src, in_n_src) at the
* common mode vincm, and the power-down drive (node pd_drive). The trim
* search sets seeded to 1 while the nodesets of a settled run hold.

.include ../circuits/lpf_top.spice

.param code         = 3
.param vincm        = 1.65
.param supply_start = {vdd}
.param seeded       = 0
.csparam corner_vdd = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* A power-on start sets supply_start to 0, so that both supplies ramp up
* over the first 1 us of the transient.
vsupply   vdd        0  dc {vdd}  pwl(0 {supply_start} 1u {vdd})
vbench    bench_vdd  0  dc {vdd}  pwl(0 {supply_start} 1u {vdd})

* ----------------------------------------------------------------------------
* 100 ohm differential source
* ----------------------------------------------------------------------------
rsource_p  in_p_src  inp  50
rsource_n  in_n_src  inn  50

* ----------------------------------------------------------------------------
* Bias current, 20 uA with 10 Mohm source impedance
* ----------------------------------------------------------------------------
ibias_src  bench_vdd  ibias  20u
rbias_src  bench_vdd  ibias  10meg

* ----------------------------------------------------------------------------
* Static pins, each through 1 kohm
* ----------------------------------------------------------------------------
vtrim0  trim0_drive  0  {vdd*(code - 2*floor(code/2))}
vtrim1  trim1_drive  0  {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2  trim2_drive  0  {vdd*floor(code/4)}
rtrim0  trim0_drive  trim0  1k
rtrim1  trim1_drive  trim1  1k
rtrim2  trim2_drive  trim2  1k
rpd     pd_drive     pd     1k

* ----------------------------------------------------------------------------
* ADC sampling load
* ----------------------------------------------------------------------------
cload_p  outp  0  2p
cload_n  outn  0  2p

xdut  inp inn outp outn ibias pd trim0 trim1 trim2 vdd 0  lpf_top

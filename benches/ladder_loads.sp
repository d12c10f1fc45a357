ladder_loads bench: terminations and the CMFB's load on node pair C
* ============================================================================
* ladder_loads.sp    terminations and CMFB input, for the model
* ============================================================================
* Sizes as in lpf_top (RS per side, RL across N2P-N2N) and fl_ind (pair C
* with cell A and its cmfb_amp).

.include ../circuits/bias_gen.spice
.include ../circuits/gm_cell.spice
.include ../circuits/cmfb_amp.spice

.param vincm = 1.65

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd      vdd        0  {vdd}
vbench   bench_vdd  0  {vdd}
ibias    bench_vdd  ibias  20u
rbias    bench_vdd  ibias  10meg
vpd      pd         0  0
vpdb     pdb        0  {vdd}
xbias    ibias pd vbn vbnc vbp vbpc vcmb vbsf vdd 0  bias_gen

* ----------------------------------------------------------------------------
* Terminations at the ladder level, far end held by a meter
* ----------------------------------------------------------------------------
vrs      rs_near  0  dc {vincm} ac 1
xrs      rs_near  rs_far  0  rppd w=4u l=29.8u
vrsm     rs_far   0  {vincm}
vrl      rl_near  0  dc {vincm} ac 1
xrl      rl_near  rl_far  0  rppd w=2u l=30.68u
vrlm     rl_far   0  {vincm}

* ----------------------------------------------------------------------------
* Pair C: cell A with its CMFB, the drawn CL as plain capacitors
* ----------------------------------------------------------------------------
vcm      vcm      0  {vincm}
va       a        0  {vincm}
vb       b        0  {vincm}
xa       a b cp cn vcmfb vbnc vbp vbpc pd vdd 0  gm_cell
ccp      cp       0  6.97p
ccn      cn       0  6.97p
* differential drive of pair C; the meters give the CMFB's own input current
iacp     0        cp  dc 0 ac 1u
iacn     0        cn  dc 0 ac 1u 180
vmcp     cp       sense_p  0
vmcn     cn       sense_n  0
xcmfb    sense_p sense_n vcm vcmfb vbn pd vdd 0  cmfb_amp

.control
set num_threads=1
* the CMFB loop settles only with a transient op
optran 0 0 0 2n 3u 0

* resistance and end capacitance at 20 MHz
ac lin 200 100k 20meg
let near_rs = i(vrs)
let far_rs = i(vrsm)
let near_rl = i(vrl)
let far_rl = i(vrlm)
let cmfb_y = i(vmcp)/v(sense_p)
let rs_ohm = real(1/far_rs[0])
let rl_ohm = real(1/far_rl[0])
print rs_ohm rl_ohm
let rs_end_ff = 1e15*imag(-near_rs[199] - far_rs[199])/(2*pi*20e6)
let rl_end_ff = 1e15*imag(-near_rl[199] - far_rl[199])/(2*pi*20e6)
print rs_end_ff rl_end_ff

* CMFB input capacitance per node of pair C at 18 MHz
let cmfb_cin_ff = 1e15*imag(cmfb_y[179])/(2*pi*18e6)
print cmfb_cin_ff
.endc

.end

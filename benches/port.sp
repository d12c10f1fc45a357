port bench: floating inductor impedance at 5 MHz against C/Gm^2
* ============================================================================
* port.sp    Gm of a lone gm_cell, Z(a,b) of fl_ind and its drawn CL
* ============================================================================
* Port a is driven by an AC current with b held at vincm, and 2 kohm
* from a to vincm carries cell B's common-mode error. L comes from the
* imaginary part of the inductor's admittance, Q from its ratio to the
* real part, at 18 MHz and codes 0, 3 and 7. The drawn CL is a third
* trim_cap with the same code. The CMFB takes the ladder's common mode
* (vincm) as its reference, as in lpf_top.

.param code = 3
.param vincm = 1.65
.param cnode = 6.97p
.param cpar_c = 0.21p

* ----------------------------------------------------------------------------
* Supplies, bias and static pins
* ----------------------------------------------------------------------------
vsupply    vdd        0  {vdd}
vbench     bench_vdd  0  {vdd}
ibias_src  bench_vdd  ibias  20u
rbias_src  bench_vdd  ibias  10meg
vpd        pd_drive   0  0
rpd        pd_drive   pd_pin  1k
vtrim0     trim0_drive  0  {vdd*(code - 2*floor(code/2))}
vtrim1     trim1_drive  0  {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2     trim2_drive  0  {vdd*floor(code/4)}
rtrim0     trim0_drive  trim0  1k
rtrim1     trim1_drive  trim1  1k
rtrim2     trim2_drive  trim2  1k

* the trim lines need ctrl's low drive impedance: through 1 kohm alone the
* switch gates couple signal from one bank into the next
xctrl  pd_pin trim0 trim1 trim2 pd pdb t0 t1 t2 vdd 0  ctrl

xbias  ibias pd vbn vbnc vbp vbpc vcmb vbsf vdd 0  bias_gen

* ----------------------------------------------------------------------------
* Lone gm_cell, 1 V differential AC, outputs into meters at vincm
* ----------------------------------------------------------------------------
vgm_p    gm_in_p   0  dc {vincm} ac 0.5
vgm_n    gm_in_n   0  dc {vincm} ac 0.5 180
rgm_p    gm_in_p   gm_p  50
rgm_n    gm_in_n   gm_n  50
vmeter_p gm_out_p  gm_cm  0
vmeter_n gm_out_n  gm_cm  0
vgm_cm   gm_cm     0  {vincm}
xgm  gm_p gm_n gm_out_p gm_out_n vcmb vbnc vbp vbpc pd vdd 0  gm_cell

* ----------------------------------------------------------------------------
* Floating inductor, a driven, b held
* ----------------------------------------------------------------------------
iport    0      a  dc 0 ac 1
rport    a      port_cm  2k
vport_cm port_cm 0  {vincm}
vport_b  b      0  {vincm}
xl  a b t0 t1 t2 port_cm vcmb vbn vbnc vbp vbpc pd pdb vdd 0  fl_ind

* ----------------------------------------------------------------------------
* Drawn CL alone
* ----------------------------------------------------------------------------
vcap  cap_top  0  dc {vincm} ac 1
xcap  cap_top 0 t0 t1 t2 0  trim_cap  cnom={cnode} cpar={cpar_c}

.control
* the lone cell and the pinned port settle only with a finer transient op
optran 0 0 0 2n 3u 0
alterparam code=3
reset
* one sweep on one operating point: 5 MHz, 11.5 MHz (unused) and 18 MHz;
* a linear sweep of two points gives ngspice one point only
ac lin 3 5e6 18e6
let port_meter = i(vmeter_n) - i(vmeter_p)
let port_va = v(a)
let port_cap = i(vcap)
let port_w = 2*pi*5e6
let port_gm = mag(port_meter[0])/2
let port_y = 1/port_va[0] - 1/2k
let port_l = -1/(port_w*imag(port_y))
let port_c = -imag(port_cap[0])/port_w
let port_l_expected = (port_c/2)/port_gm^2
let gm_us = 1e6*port_gm
let l_uh = 1e6*port_l
let cl_pf = 1e12*port_c/2
let l_error_pct = 100*abs(port_l/port_l_expected - 1)
print gm_us l_uh cl_pf l_error_pct

let port_y3 = 1/port_va[2] - 1/2k
let q_code3 = -imag(port_y3)/real(port_y3)
let inv_q_code3 = 1/q_code3
print q_code3 inv_q_code3

alterparam code=0
reset
ac lin 1 18e6 18e6
let port_y0 = 1/v(a) - 1/2k
let q_code0 = -imag(port_y0)/real(port_y0)
let inv_q_code0 = 1/q_code0
print q_code0 inv_q_code0

alterparam code=7
reset
ac lin 1 18e6 18e6
let port_y7 = 1/v(a) - 1/2k
let q_code7 = -imag(port_y7)/real(port_y7)
let inv_q_code7 = 1/q_code7
print q_code7 inv_q_code7
.endc
.end

trim_cap bench: capacitance per code, switch loss
* ============================================================================
* trim_cap.sp    trim bank capacitance and switch Q per code
* ============================================================================

.include ../circuits/trim_cap.spice

* ----------------------------------------------------------------------------
* Supplies and trim lines
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vt0   t0s 0 0
vt1   t1s 0 0
vt2   t2s 0 0
* each bank has its own lines, at the output resistance of a ctrl buffer
rtg0  t0s tg0 200
rtg1  t1s tg1 200
rtg2  t2s tg2 200
rtf0  t0s tf0 200
rtf1  t1s tf1 200
rtf2  t2s tf2 200
rtr0  t0s tr0 200
rtr1  t1s tr1 200
rtr2  t2s tr2 200

* ----------------------------------------------------------------------------
* Grounded use, as CL
* ----------------------------------------------------------------------------
vsg   srcg 0 dc 1.65 ac 1
rsg   srcg topg 50
xcg   topg 0 tg0 tg1 tg2 0 trim_cap cnom=6.97p cpar=0

* ----------------------------------------------------------------------------
* Each grounded bank as the filter uses it, with its cpar
* ----------------------------------------------------------------------------
* C1 and C3 in lpf_top, CL in fl_ind. They share the grounded bank's lines.
vs1   src1 0 dc 1.65 ac 1
rs1   src1 top1 50
xc1   top1 0 tg0 tg1 tg2 0 trim_cap cnom=3.70p cpar=0.18p
vs3   src3 0 dc 1.65 ac 1
rs3   src3 top3 50
xc3   top3 0 tg0 tg1 tg2 0 trim_cap cnom=3.70p cpar=0.33p
vsl   srcl 0 dc 1.65 ac 1
rsl   srcl topl 50
xcl   topl 0 tg0 tg1 tg2 0 trim_cap cnom=6.97p cpar=0.21p

* ----------------------------------------------------------------------------
* Floating use, as C2 between N1 and N2
* ----------------------------------------------------------------------------
vsf   srcf 0 dc 1.65 ac 1
rsf   srcf topf 50
vbot  botf 0 1.65
xcf   topf botf tf0 tf1 tf2 0 trim_cap cnom=1.39p cpar=0 floating=1

* same, driven from the N2 side for the load that the switches put on N2
vsr   srcr 0 dc 1.65 ac 1
rsr   srcr botr 50
vtopr topr 0 1.65
xcr   topr botr tr0 tr1 tr2 0 trim_cap cnom=1.39p cpar=0 floating=1

.control
set num_threads=1
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* admittance per code at 10 and 18 MHz, kept in variables across plots
foreach code 0 1 2 3 4 5 6 7
  let level0 = $vhigh*($code - 2*floor($code/2))
  let level1 = $vhigh*(floor($code/2) - 2*floor($code/4))
  let level2 = $vhigh*floor($code/4)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  ac lin 1 10meg 10meg
  let yg = (v(srcg) - v(topg))/50/v(topg)
  let yb = i(vbot)/v(topf)
  let ys = (v(srcf) - v(topf))/50/v(topf) - yb
  let cg = imag(yg)/(2*pi*10e6)*1e12
  let cf = imag(yb)/(2*pi*10e6)*1e12
  * off-unit residual to vss, on N1, and on-switch channel and junctions, on N2
  let shunt = imag(ys)/(2*pi*10e6)*1e15
  let shuntbot = imag((v(srcr) - v(botr))/50/v(botr) - yb)/(2*pi*10e6)*1e15
  let c1 = imag((v(src1) - v(top1))/50/v(top1))/(2*pi*10e6)*1e12
  let c3 = imag((v(src3) - v(top3))/50/v(top3))/(2*pi*10e6)*1e12
  let cl = imag((v(srcl) - v(topl))/50/v(topl))/(2*pi*10e6)*1e12
  echo c_ground_code{$code}_pf = $&cg
  echo c_float_code{$code}_pf = $&cf
  echo c1_code{$code}_pf = $&c1
  echo c3_code{$code}_pf = $&c3
  echo cl_code{$code}_pf = $&cl
  echo c_float_shunt_code{$code}_ff = $&shunt
  echo c_float_n2_code{$code}_ff = $&shuntbot
  ac lin 1 18meg 18meg
  let yg = (v(srcg) - v(topg))/50/v(topg)
  let yb = i(vbot)/v(topf)
  let reg = real(yg)
  let img = imag(yg)
  let ref = real(yb)
  let imf = imag(yb)
  set reg{$code} = "$&reg"
  set img{$code} = "$&img"
  set ref{$code} = "$&ref"
  set imf{$code} = "$&imf"
end

* unit Q and R_on x C_unit at 18 MHz, each single-bit code less code 0
let qmin = 1e6
let qg = ($img1 - $img0)/($reg1 - $reg0)
let qf = ($imf1 - $imf0)/($ref1 - $ref0)
echo q_ground_bit0 = $&qg
echo q_float_bit0 = $&qf
let qmin = min(qmin, min(qg, qf))
let qg = ($img2 - $img0)/($reg2 - $reg0)
let qf = ($imf2 - $imf0)/($ref2 - $ref0)
echo q_ground_bit1 = $&qg
echo q_float_bit1 = $&qf
let qmin = min(qmin, min(qg, qf))
let qg = ($img4 - $img0)/($reg4 - $reg0)
let qf = ($imf4 - $imf0)/($ref4 - $ref0)
echo q_ground_bit2 = $&qg
echo q_float_bit2 = $&qf
let qmin = min(qmin, min(qg, qf))
let rcmax = 1e9/(2*pi*18e6*qmin)
echo q_min = $&qmin
echo ron_c_ns = $&rcmax
.endc

.end

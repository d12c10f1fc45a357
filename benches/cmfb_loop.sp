cmfb_loop bench: CMFB loop of a floating inductor, broken at vcmfb
* ============================================================================
* cmfb_loop.sp    phase margin of the CMFB loop, Tian probe
* ============================================================================
* One half of the ladder around a floating inductor drawn out of its
* parts, so that the probe can sit between cmfb_amp and cell A's vcmfb.
* Half of RL goes to a 1.65 V bench source in place of the other half,
* and the CMFB takes the source's 1.65 V as its reference, as in lpf_top.

.param probe_v = 0
.param probe_i = 0
.param code = 3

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
* Half ladder
* ----------------------------------------------------------------------------
vsource   src      0    1.65
rsource   src      src_r  50
xrs       src_r a 0     rppd  w=4u l=29.8u
xc1       a   0 t0 t1 t2 0  trim_cap  cnom=3.70p cpar=0.18p
xc2       a   b t0 t1 t2 0  trim_cap  cnom=1.39p cpar=0 floating=1
xc3       b   0 t0 t1 t2 0  trim_cap  cnom=3.70p cpar=0.33p
xrl_half  b   rl_cm 0       rppd  w=4u l=30.65u
vrl_cm    rl_cm 0  1.65
xbuf      b   out vbsf pd vdd 0  sf_buf
cload     out 0  2p

* ----------------------------------------------------------------------------
* Floating inductor with the probe in its CMFB loop
* ----------------------------------------------------------------------------
xcell_a   a  b  cp cn probe_y vbnc vbp vbpc pd vdd 0  gm_cell
xcell_b   cp cn b  a  vcmb    vbnc vbp vbpc pd vdd 0  gm_cell
xcmfb     cp cn src probe_x vbn pd vdd 0  cmfb_amp
xcap_p    cp 0 t0 t1 t2 0  trim_cap  cnom=6.97p cpar=0.21p
xcap_n    cn 0 t0 t1 t2 0  trim_cap  cnom=6.97p cpar=0.21p
vprobe    probe_y probe_x  dc 0 ac {probe_v}
iprobe    0 probe_x  dc 0 ac {probe_i}

.include loop_probe.ctl

.control
let phase_margin_deg = 180 + probe_phase_ugf
let ugf_mhz = probe_ugf/1e6
print phase_margin_deg ugf_mhz
.endc
.end

gm_cell bench: Gm, output impedance, HD3, noise and supply current
* ============================================================================
* gm_cell.sp    lone transconductor in the filter's conditions
* ============================================================================

* KLU does not serve .noise
.options sparse

.include ../circuits/gm_cell.spice

.param vincm = 1.65

* ----------------------------------------------------------------------------
* Bias, from its own supply so that idd_ma is the cell's alone
* ----------------------------------------------------------------------------
vbench   bench_vdd 0  {vdd}
ibias    bench_vdd ibias  20u
rbias    bench_vdd ibias  10meg
xbias    ibias pd vbn vbnc vbp vbpc vcmb vbsf vdd 0  bias_gen

* ----------------------------------------------------------------------------
* Supplies and input drive
* ----------------------------------------------------------------------------
vdd      vdd   0      {vdd}
vddc     vddc  0      {vdd}
vpd      pd    0      0

* The source resistors are noiseless so the noise figures are the cell's own.
vcm      cm    0      {vincm}
vid      dp    0      dc 0 ac 1 sin(0 75m 5meg)
eip      ip    cm     dp    0     0.5
ein      in    cm     dp    0     -0.5
rsp      ip    inp    1k    noisy=0
rsn      in    inn    1k    noisy=0

* ----------------------------------------------------------------------------
* Cell and output meters
* ----------------------------------------------------------------------------
* vcmfb is vcmb, as in cell B
xgm      inp   inn    outp  outn  vcmb  vbnc  vbp   vbpc  pd  vddc  0  gm_cell

vmp      outp  om     dc 0 ac 0
vmn      outn  om     dc 0 ac 0
vom      om    0      {vincm}

* output currents as voltages for noise, 1 V per A
hop      iop   0      vmp   1
hdiff    idf   iop    vmn   -1

.control
set num_threads=1
* the lone cell settles only with a finer transient op
optran 0 0 0 2n 3u 0

* Gm over the band, for the model's fit of the local loop's lead and lag,
* and Gm at its first point, 1 MHz
ac dec 20 1meg 60meg
let gm_re = real((i(vmp)-i(vmn))/(2*(v(inp)-v(inn))))
let gm_im = imag((i(vmp)-i(vmn))/(2*(v(inp)-v(inn))))
let gm_at = 1e6*mag(i(vmp)-i(vmn))/mag(2*(v(inp)-v(inn)))
let gm_us = gm_at[0]
print gm_us
set wr_singlescale
set wr_vecnames
wrdata gm_sweep.txt gm_re gm_im
ac lin 1 5meg 5meg
let cin_ff = 1e15*imag((v(ip)-v(inp))/1e3/v(inp))/(2*pi*5e6)
print cin_ff

* output impedance of outp
alter vid acmag=0
alter vmp acmag=1
ac lin 3 100k 5meg
let out_current = -i(vmp)
let rout_kohm = 1e-3/real(out_current[0])
print rout_kohm
let cout_ff = 1e15*imag(out_current[2])/(2*pi*5e6)
print cout_ff
alter vmp acmag=0
alter vid acmag=1

* noise at 5 MHz
noise v(iop) vid lin 1 5meg 5meg
let out_noise_pa = 1e12*onoise_spectrum
print out_noise_pa
noise v(idf) vid lin 1 5meg 5meg
let in_noise_nv = 1e9*inoise_spectrum
print in_noise_nv

* HD3 and supply current over ten whole cycles after 1 us of settling
tran 0.5n 3u 1u 1n
linearize
let nwin = 2000
let t = time[0,nwin-1]
let iout = i(vmp)[0,nwin-1] - i(vmn)[0,nwin-1]
let a1c = mean(iout*cos(2*pi*5e6*t))
let a1s = mean(iout*sin(2*pi*5e6*t))
let a3c = mean(iout*cos(2*pi*15e6*t))
let a3s = mean(iout*sin(2*pi*15e6*t))
let hd3_dbc = 10*log10((a3c^2+a3s^2)/(a1c^2+a1s^2))
print hd3_dbc
* sign of c3 in i = Gm (v + c3 v^3), from the phase of H3 against H1 cubed
let cubic = a3c*(a1c^3 - 3*a1c*a1s^2) + a3s*(3*a1c^2*a1s - a1s^3)
let cubic_sign = cubic/abs(cubic)
print cubic_sign
let idd_ma = -1e3*mean(i(vddc)[0,nwin-1])
print idd_ma
.endc

.end

sf_buf bench: gain, bandwidth, input capacitance, HD3, supply current
* ============================================================================
* sf_buf.sp    source follower into 2 pF
* ============================================================================

* KLU does not serve .noise
.options sparse

.include ../circuits/sf_buf.spice
.include ../circuits/bias_gen.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vbsf comes through bias_gen's filter, as in the filter, so that the noise
* figure is the follower's own. bias_gen has its own supply.
vdd    vdd 0 {vdd}
vddpd  vddpd 0 {vdd}
vpd    pdhigh 0 {vdd}
vbench bench_vdd 0 {vdd}
ibias  bench_vdd ibias 20u
rbias  bench_vdd ibias 10meg
vpdon  pdon 0 0
xbias  ibias pdon vbn vbnc vbp vbpc vcmb vbsf bench_vdd 0 bias_gen

* ----------------------------------------------------------------------------
* Follower under test, from a ladder-like 1 kOhm source
* ----------------------------------------------------------------------------
.param vincm = 1.65
vin    src 0 dc {vincm} ac 1 sin({vincm} 40m 5meg)
rsrc   src in 1k noisy=0
xdut   in out vbsf 0 vdd 0 sf_buf
cadc   out 0 2p

* ----------------------------------------------------------------------------
* Same, powered down with vbsf at vss
* ----------------------------------------------------------------------------
rsrcpd src inpd 1k
xoff   inpd outpd 0 pdhigh vddpd 0 sf_buf
cadcpd outpd 0 2p

.control
set num_threads=1

* input-referred noise at 5 MHz, the source resistor silent
noise v(out) vin lin 1 5meg 5meg
let noise_in_nv = 1e9*inoise_spectrum
echo noise_in_nv = $&noise_in_nv

save in out src i(vdd) i(vddpd) i(vin)

* tone, 5 MHz, 80 mVpp
tran 0.1n 2.2u 0 0.5n
linearize v(out) i(vdd) i(vddpd)
let window = time ge 0.2u
let outw = v(out)*window
let share = mean(window)
let dc = mean(outw)/share
let x = (v(out) - dc)*window
let c1 = mean(x*cos(2*pi*5e6*time))
let s1 = mean(x*sin(2*pi*5e6*time))
let c3 = mean(x*cos(2*pi*15e6*time))
let s3 = mean(x*sin(2*pi*15e6*time))
let hd3 = 20*log10(sqrt(c3*c3 + s3*s3)/sqrt(c1*c1 + s1*s1))
let idd = -mean(i(vdd)*window)/share*1e6
let iddpd = -mean(i(vddpd)*window)/share*1e6
echo hd3_dbc = $&hd3
* sign of c3 in v = g (x + c3 x^3), from the phase of H3 against H1 cubed
let cubic = c3*(c1^3 - 3*c1*s1^2) + s3*(3*c1^2*s1 - s1^3)
let cubic_sign = cubic/abs(cubic)
echo cubic_sign = $&cubic_sign
echo idd_ua = $&idd
echo idd_pd_ua = $&iddpd
echo out_v = $&dc

* small signal
ac dec 40 100k 2g
let gain = v(out)/v(in)
let gaindb = db(gain)
meas ac gain_1m find gaindb at=1meg
let gain_db = gain_1m
let target = gain_1m - 3
meas ac f3db_hz when gaindb=target fall=1
let f3db_mhz = f3db_hz/1e6
let yin = (v(src) - v(in))/1k/v(in)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_1m find cin at=1meg
let cin_ff = cin_1m*1e15
echo gain_db = $&gain_db
echo f3db_mhz = $&f3db_mhz
echo cin_ff = $&cin_ff

.endc

.end

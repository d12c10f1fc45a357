wake bench: lpf_top output tone 1.5 us after power-down release
* ============================================================================
* wake.sp    wake from power-down with the 5 MHz tone applied
* ============================================================================
* PD is low for the trim search. The transient then starts from the
* powered-down operating point with the tone running, so the holds have
* pulled pair C and N2 to N1 and the bias lines sit at their clamps. PD
* falls at 20 ns. The tone's amplitude is taken by correlation over one
* cycle from 1.5 us after release, and again over the last cycle.

.include filter_fixture.inc

.param release  = 20n
.param pd_start = 0

vin_p     in_p_src  0  dc {vincm} sin({vincm} 0.075 5e6 0 0 0)   ac 0.5
vin_n     in_n_src  0  dc {vincm} sin({vincm} 0.075 5e6 0 0 180) ac 0.5 180
vpd       pd_drive  0  dc 0 pulse({pd_start} 0 {release} 5n 5n 1 2)

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
alterparam pd_start=$corner_vdd

* the powered-down start with the held nodes needs a finer transient op
optran 0 0 0 2n 3u 0
reset
tran 0.5n 2.52u 0 1n

let wake_out = v(outp) - v(outn)
let wake_sin = wake_out*sin(2*pi*5e6*time)
let wake_cos = wake_out*cos(2*pi*5e6*time)
meas tran wake_s1 integ wake_sin from=1.52u to=1.72u
meas tran wake_c1 integ wake_cos from=1.52u to=1.72u
meas tran wake_s2 integ wake_sin from=2.32u to=2.52u
meas tran wake_c2 integ wake_cos from=2.32u to=2.52u
let wake_early   = sqrt(wake_s1^2 + wake_c1^2)
let wake_settled = sqrt(wake_s2^2 + wake_c2^2)
let error_db = abs(20*log10(wake_early/wake_settled))
print error_db

* record for the plots
let pd_pin = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt wake_out pd_pin
.endc
.end

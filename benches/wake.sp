wake bench: lpf_top output tone 1.5 us after power-down release
* ============================================================================
* wake.sp    wake from power-down with the ladder nodes at each rail
* ============================================================================
* PD is low for the trim search. Each transient starts in power-down and PD
* falls at 20 ns. The tone's amplitude is taken by correlation over one
* cycle from 1.5 us after release, and again over the last cycle.
* The ladder nodes start at VDD, then at VSS.

.include filter_fixture.inc

.param wake_start = 0
.param release = 20n
.param pd_start = 0

vin_p     in_p_src  0  dc 1.65 sin(1.65 0.075 5e6 0 0 0)   ac 0.5
vin_n     in_n_src  0  dc 1.65 sin(1.65 0.075 5e6 0 0 180) ac 0.5 180
vpd       pd_drive  0  dc 0 pulse({pd_start} 0 {release} 5n 5n 1 2)

.ic v(xdut.n1p)={wake_start} v(xdut.n1n)={wake_start} v(xdut.n2p)={wake_start} v(xdut.n2n)={wake_start}

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
alterparam pd_start=$corner_vdd

* the powered-down start with the held nodes needs a finer transient op
optran 0 0 0 2n 3u 0
set wake_worst = 0

foreach wake_level $corner_vdd 0
  alterparam wake_start=$wake_level
  reset
  tran 0.5n 3.02u 0 0.5n
  let wake_out = v(outp) - v(outn)
  let wake_sin = wake_out*sin(2*pi*5e6*time)
  let wake_cos = wake_out*cos(2*pi*5e6*time)
  meas tran wake_s1 integ wake_sin from=1.52u to=1.72u
  meas tran wake_c1 integ wake_cos from=1.52u to=1.72u
  meas tran wake_s2 integ wake_sin from=2.82u to=3.02u
  meas tran wake_c2 integ wake_cos from=2.82u to=3.02u
  let wake_early = sqrt(wake_s1^2 + wake_c1^2)
  let wake_settled = sqrt(wake_s2^2 + wake_c2^2)
  let wake_error = abs(20*log10(wake_early/wake_settled))
  print wake_error
  if wake_error > $wake_worst
    set wake_worst = "$&wake_error"
  end
end

let error_db = $wake_worst
print error_db
.endc
.end

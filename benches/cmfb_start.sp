cmfb_start bench: CMFB start-up of both floating inductors from either rail
* ============================================================================
* cmfb_start.sp    node pair C and ladder nodes started at VDD, then VSS
* ============================================================================
* PD is low for the trim search. Each transient starts in power-down and PD
* falls at 20 ns. The error is the common mode of each node pair C
* against vcm, 1 us after release, worst of both halves and both starts.

.include filter_fixture.inc

.param start_level = 0
.param release = 20n
.param pd_start = 0

vin_p     in_p_src  0  dc 1.65 ac 0.5
vin_n     in_n_src  0  dc 1.65 ac 0.5 180
vpd       pd_drive  0  dc 0 pulse({pd_start} 0 {release} 5n 5n 1 2)

.ic v(xdut.xl2_p.cp)={start_level} v(xdut.xl2_p.cn)={start_level}
.ic v(xdut.xl2_n.cp)={start_level} v(xdut.xl2_n.cn)={start_level}
.ic v(xdut.n1p)={start_level} v(xdut.n1n)={start_level} v(xdut.n2p)={start_level} v(xdut.n2n)={start_level}

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
alterparam pd_start=$corner_vdd

* the powered-down start with the held nodes needs a finer transient op
optran 0 0 0 2n 3u 0
set start_worst = 0

foreach start_rail $corner_vdd 0
  alterparam start_level=$start_rail
  reset
  tran 1n 1.1u
  let start_p = (v(xdut.xl2_p.cp) + v(xdut.xl2_p.cn))/2 - v(xdut.vcm)
  let start_n = (v(xdut.xl2_n.cp) + v(xdut.xl2_n.cn))/2 - v(xdut.vcm)
  meas tran start_error_p find start_p at=1.02u
  meas tran start_error_n find start_n at=1.02u
  let start_error_p_mv = 1e3*abs(start_error_p)
  let start_error_n_mv = 1e3*abs(start_error_n)
  print start_error_p_mv start_error_n_mv
  if start_error_p_mv > $start_worst
    set start_worst = "$&start_error_p_mv"
  end
  if start_error_n_mv > $start_worst
    set start_worst = "$&start_error_n_mv"
  end
end

let cm_error_mv = $start_worst
print cm_error_mv
.endc
.end

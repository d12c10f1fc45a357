idd bench: supply current of lpf_top, awake
* ============================================================================
* idd.sp    mean supply current over a transient window
* ============================================================================

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vin_n     in_n_src  0  dc {vincm} ac 0.5 180
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
tran 1n 2u
meas tran idd_mean avg i(vsupply) from=1u to=2u
let idd_ma = -1e3*idd_mean
print idd_ma
.endc
.end

idd bench: supply current of lpf_top, awake
* ============================================================================
* idd.sp    mean supply current over a transient window
* ============================================================================
* The window follows the 3 us transient operating point, which has settled
* the filter, so 100 ns give the mean of 1 us within 0.03% at tt.

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vin_n     in_n_src  0  dc {vincm} ac 0.5 180
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
tran 1n 200n
meas tran idd_mean avg i(vsupply) from=100n to=200n
let idd_ma = -1e3*idd_mean
print idd_ma
.endc
.end

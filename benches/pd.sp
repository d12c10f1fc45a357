pd bench: supply current of lpf_top in power-down
* ============================================================================
* pd.sp    mean supply current with PD asserted
* ============================================================================
* PD rises at 100 ns, after the trim search has run with it low. The bench's
* 20 uA into IBIAS comes from its own supply and is not counted.

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vin_n     in_n_src  0  dc {vincm} ac 0.5 180
vpd       pd_drive  0  dc 0 pulse(0 {vdd} 100n 5n 5n 1 2)

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
tran 1n 3u
meas tran ipd_mean avg i(vsupply) from=2u to=3u
let ipd_ua = -1e6*ipd_mean
print ipd_ua
.endc
.end

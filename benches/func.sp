func bench: lpf_top at the middle trim code, typical function
* ============================================================================
* func.sp    whole filter at trim code 3, AC response
* ============================================================================

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vin_n     in_n_src  0  dc {vincm} ac 0.5 180
vpd       pd_drive  0  0

.control
alterparam code=3
reset
ac dec 100 1e5 100e6
let func_gain = vdb(outp, outn)
meas ac func_ref find func_gain at=1e6
let func_level = func_ref - 3
meas ac func_f3 when func_gain=func_level fall=1
let f3db_mhz = func_f3/1e6
let gain_db = func_ref
print f3db_mhz gain_db
.endc
.end

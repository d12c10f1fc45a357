rc section: known first-order low-pass for the response measurement
* ============================================================================
* rc_section.sp    1 kohm, 1 nF section, corner 159.15 kHz
* ============================================================================

vin   in   0  dc 0 ac 1
r1    in   out  1k
c1    out  0    1n

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 1e7
let gain = mag(v(out))
wrdata rc_ac.txt gain
.endc
.end

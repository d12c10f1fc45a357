* ============================================================================
* loop_probe.ctl    loop gain and phase margin by a Tian probe
* ============================================================================
* The bench breaks its loop with vprobe (probe_y - probe_x = probe_v, probe_y
* towards the forward path) and injects probe_i into probe_x. Two AC runs,
* voltage then current, give Tv and Ti, and the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2), which holds for a loop loaded both ways.

.control
* the open loops settle only with a finer transient op
optran 0 0 0 2n 3u 0

alterparam probe_v=1
alterparam probe_i=0
reset
ac dec 50 1e3 3e9
set probe_voltage_run = $curplot

alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 50 1e3 3e9
set probe_current_run = $curplot

let probe_tv = -{$probe_voltage_run}.v(probe_x)/{$probe_voltage_run}.v(probe_y)
let probe_iy = -{$probe_current_run}.i(vprobe)
let probe_ti = (1 - probe_iy)/probe_iy
let probe_loop = (probe_tv*probe_ti - 1)/(probe_tv + probe_ti + 2)
let probe_mag = mag(probe_loop)
let probe_phase = 180/pi*cph(probe_loop)
meas ac probe_ugf when probe_mag=1 fall=1
meas ac probe_phase_ugf find probe_phase at=probe_ugf
meas ac probe_dc_gain find probe_mag at=1e3
.endc

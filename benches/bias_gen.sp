bias_gen bench: line levels, supply current and wake settling
* ============================================================================
* bias_gen.sp    bias lines under their gate loads, wake and power-down
* ============================================================================
* PD is high for the first 3 us and falls at 3 us. The 20 uA into IBIAS
* comes from its own source and is not counted in either current.

.include ../circuits/bias_gen.spice

* ----------------------------------------------------------------------------
* Supply, reference current and power-down drive
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vbench   vbench 0      {vdd}
* 10 Mohm keeps the pin current within 1% of 20 uA
iref     vbench ibias  20u
rref     vbench ibias  10meg
vpd      pdsrc  0      pulse({vdd} 0 3u 5n 5n 20u 40u)
rpd      pdsrc  pd     1k

xbias    ibias  pd  vbn  vbnc  vbp  vbpc  vcmb  vbsf  vdd  0  bias_gen

* ----------------------------------------------------------------------------
* Gate loads of four gm_cells, two cmfb_amps, two followers and the holds
* ----------------------------------------------------------------------------
* Gate area at about 3 fF/um2, with some 0.1 pF of wire on each line
cvbn     vbn    0      0.3p
cvbnc    vbnc   0      3p
cvbp     vbp    0      2.2p
cvbpc    vbpc   0      0.4p
cvcmb    vcmb   0      0.4p
cvbsf    vbsf   0      0.7p

.control
set num_threads=1
option method=gear reltol=1e-4
save vbn vbnc vbp vbpc vcmb vbsf i(vdd)
tran 1n 9u

* line levels at the end of the run
meas tran vbn_v   find v(vbn)  at=9u
meas tran vbnc_v  find v(vbnc) at=9u
meas tran vbp_v   find v(vbp)  at=9u
meas tran vbpc_v  find v(vbpc) at=9u
meas tran vcmb_v  find v(vcmb) at=9u
meas tran vbsf_v  find v(vbsf) at=9u

* supply current, awake and in power-down
meas tran idd_mean avg i(vdd) from=7u  to=9u
meas tran ipd_mean avg i(vdd) from=2u  to=3u
let idd_ua = -1e6*idd_mean
let ipd_ua = -1e6*ipd_mean
print idd_ua ipd_ua

* Settling to 1% after PD falls: the last time each line lies outside the
* band, taken from the samples so that no search can fail.
let awake = time gt 3u
foreach line vbn vbnc vbp vbpc vcmb vbsf
  let final = v($line)[length(time)-1]
  let outside = abs(v($line) - final) gt 0.01*abs(final)
  let settle_{$line}_ns = 1e9*(vecmax(time*outside*awake) - 3u)
  print settle_{$line}_ns
end

* gm_cell's load lines must settle ahead of its tail line; vbn and vbsf,
* from the pin, bias only cmfb_amp and sf_buf and are up first
let load_last = max(max(settle_vbp_ns, settle_vbpc_ns), settle_vcmb_ns)
let load_lead_ns = settle_vbnc_ns - load_last
print load_lead_ns
.endc

.end

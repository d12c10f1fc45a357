ctrl bench: output levels, delays and static current
* ============================================================================
* ctrl.sp    static-pin buffers toggled through 1 kOhm
* ============================================================================

.include ../circuits/ctrl.spice

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
* Every input rises at 100 ns and falls at 405 ns, with 5 ns edges.
vdd    vdd 0 {vdd}
vpd    pdsrc 0 pulse(0 {vdd} 100n 5n 5n 300n 1)
vtrim0 t0src 0 pulse(0 {vdd} 100n 5n 5n 300n 1)
vtrim1 t1src 0 pulse(0 {vdd} 100n 5n 5n 300n 1)
vtrim2 t2src 0 pulse(0 {vdd} 100n 5n 5n 300n 1)
rpd    pdsrc pd    1k
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k

* ----------------------------------------------------------------------------
* Buffers and their gate loads
* ----------------------------------------------------------------------------
xdut   pd trim0 trim1 trim2 pdi pdb t0 t1 t2 vdd 0 ctrl
cpdi   pdi 0 1p
cpdb   pdb 0 1p
ct0    t0  0 3p
ct1    t1  0 3p
ct2    t2  0 3p

.control
set num_threads=1
option method=gear
tran 0.05n 700n 0 0.2n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* levels, inputs low at 90 ns and high at 390 ns
meas tran pdi_h find v(pdi) at=390n
meas tran pdi_l find v(pdi) at=90n
meas tran pdb_h find v(pdb) at=90n
meas tran pdb_l find v(pdb) at=390n
meas tran t0_h find v(t0) at=390n
meas tran t0_l find v(t0) at=90n
meas tran t1_h find v(t1) at=390n
meas tran t1_l find v(t1) at=90n
meas tran t2_h find v(t2) at=390n
meas tran t2_l find v(t2) at=90n
echo pdi_high_v = $&pdi_h
echo pdi_low_v = $&pdi_l
echo pdb_high_v = $&pdb_h
echo pdb_low_v = $&pdb_l
echo t0_high_v = $&t0_h
echo t0_low_v = $&t0_l
echo t1_high_v = $&t1_h
echo t1_low_v = $&t1_l
echo t2_high_v = $&t2_h
echo t2_low_v = $&t2_l

* delays from the pin, 50 % to 50 %
meas tran d_pdi_r trig v(pdsrc) val=$&half rise=1 targ v(pdi) val=$&half rise=1
meas tran d_pdi_f trig v(pdsrc) val=$&half fall=1 targ v(pdi) val=$&half fall=1
meas tran d_pdb_f trig v(pdsrc) val=$&half rise=1 targ v(pdb) val=$&half fall=1
meas tran d_pdb_r trig v(pdsrc) val=$&half fall=1 targ v(pdb) val=$&half rise=1
meas tran d_t0_r trig v(t0src) val=$&half rise=1 targ v(t0) val=$&half rise=1
meas tran d_t0_f trig v(t0src) val=$&half fall=1 targ v(t0) val=$&half fall=1
meas tran d_t1_r trig v(t1src) val=$&half rise=1 targ v(t1) val=$&half rise=1
meas tran d_t1_f trig v(t1src) val=$&half fall=1 targ v(t1) val=$&half fall=1
meas tran d_t2_r trig v(t2src) val=$&half rise=1 targ v(t2) val=$&half rise=1
meas tran d_t2_f trig v(t2src) val=$&half fall=1 targ v(t2) val=$&half fall=1
let delay_ns_max = 1e9*max(max(max(d_pdi_r, d_pdi_f), max(d_pdb_r, d_pdb_f)), max(max(max(d_t0_r, d_t0_f), max(d_t1_r, d_t1_f)), max(d_t2_r, d_t2_f)))
echo delay_ns_max = $&delay_ns_max

* 10 to 90 % edges on the 3 pF and 1 pF loads
meas tran e_t0_r trig v(t0) val=$&low rise=1 targ v(t0) val=$&high rise=1
meas tran e_t0_f trig v(t0) val=$&high fall=1 targ v(t0) val=$&low fall=1
meas tran e_pdb_r trig v(pdb) val=$&low rise=1 targ v(pdb) val=$&high rise=1
meas tran e_pdb_f trig v(pdb) val=$&high fall=1 targ v(pdb) val=$&low fall=1
let edge_ns_max = 1e9*max(max(e_t0_r, e_t0_f), max(e_pdb_r, e_pdb_f))
echo edge_ns_max = $&edge_ns_max

* static supply current, inputs low and inputs high
meas tran i_low avg i(vdd) from=50n to=90n
meas tran i_high avg i(vdd) from=300n to=390n
let idd_low_ua = -i_low*1e6
let idd_high_ua = -i_high*1e6
echo idd_low_ua = $&idd_low_ua
echo idd_high_ua = $&idd_high_ua
.endc

.end

* ============================================================================
* sf_buf.spice    NMOS source follower into the ADC
* ============================================================================
*
* Junctions of every device: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).

.subckt sf_buf in out vbsf pd vdd vss

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* 40u keeps Vgs near 1 V at 0.4 mA and Cin below 30 fF
xfol   vdd in out vss sg13_hv_nmos w=40u l=0.45u ng=4
+      as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ----------------------------------------------------------------------------
* Current sink, 20 units, no cascode
* ----------------------------------------------------------------------------
* At ss_cold with 1.5 V at the input the output sits near 0.45 V, which leaves
* no room for a cascode above the degenerated sink.
xsink  out gsink ssink vss sg13_hv_nmos w=80u l=1u ng=8
+      as=27.2p ad=27.2p ps=160.68u pd=160.68u
xrsink ssink vss vss rppd w=20u l=19u

* ----------------------------------------------------------------------------
* Bias line and power-down clamp
* ----------------------------------------------------------------------------
* The series rppd (20 kOhm) keeps the local clamp from pulling on the shared
* vbsf line while pd and the bias lines change state.
xrbias vbsf gsink vss rppd w=1u l=75u
xclamp gsink pd vss vss sg13_hv_nmos w=1u l=0.45u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwout  out   vss 20f
cwin   in    vss 5f
cwgate gsink vss 5f

.ends sf_buf

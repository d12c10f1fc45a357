* ============================================================================
* sf_buf.spice    NMOS source follower into the ADC
* ============================================================================
*
* Junctions of every device: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).

.subckt sf_buf in out vbsf pd vdd vss

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* 80u in 5u fingers: twice the gm and gate area of a 40u device lower its
* thermal and flicker noise, and short fingers its gate-resistance noise.
* Vgs drops by about 80 mV, which leaves the sink more room at ss_cold.
xfol   vdd in out vss sg13_hv_nmos w=80u l=0.45u ng=16
+      as=27.2p ad=27.2p ps=160.68u pd=160.68u

* ----------------------------------------------------------------------------
* Current sink, 20 units, no cascode
* ----------------------------------------------------------------------------
* The unit density and the 0.1 V of degeneration match bias_gen's vbsf
* diode, so the mirror holds 0.4 mA at every corner. 5u fingers keep the
* gate-resistance noise low.
xsink  out vbsf ssink vss sg13_hv_nmos w=80u l=1u ng=16
+      as=27.2p ad=27.2p ps=160.68u pd=160.68u
xrsink ssink vss vss rppd w=20u l=19u

* ----------------------------------------------------------------------------
* Power-down clamp
* ----------------------------------------------------------------------------
* The sink gate sits directly on the filtered vbsf line. A series resistor
* there, with no bypass, set the filter's noise floor.
xclamp vbsf pd vss vss sg13_hv_nmos w=1u l=0.45u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwout  out   vss 20f
cwin   in    vss 5f

.ends sf_buf

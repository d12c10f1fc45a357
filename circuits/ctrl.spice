* ============================================================================
* ctrl.spice    hv CMOS buffers for PD and the trim pins
* ============================================================================
*
* Junctions of every device: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
* PMOS are 3x the NMOS width to balance the edges.

.subckt ctrl pd trim0 trim1 trim2 pdi pdb t0 t1 t2 vdd vss

* ----------------------------------------------------------------------------
* Power-down, pdi in phase and pdb inverted
* ----------------------------------------------------------------------------
* input stage, minimum load on the pin
xpdin   pdn   pd    vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdip   pdn   pd    vdd vdd sg13_hv_pmos w=3u l=0.4u  as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pdi driver, 1 pF of switch gates
xpdon   pdi   pdn   vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdop   pdi   pdn   vdd vdd sg13_hv_pmos w=6u l=0.4u  as=2.04p ad=2.04p ps=12.68u pd=12.68u

* third inversion for pdb
xpdmn   pdm   pdn   vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdmp   pdm   pdn   vdd vdd sg13_hv_pmos w=3u l=0.4u  as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pdb driver, 1 pF of switch gates
xpdbn   pdb   pdm   vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdbp   pdb   pdm   vdd vdd sg13_hv_pmos w=6u l=0.4u  as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ----------------------------------------------------------------------------
* Trim bits, two inversions each, 3 pF of switch gates per bit
* ----------------------------------------------------------------------------
xt0in   t0n   trim0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt0ip   t0n   trim0 vdd vdd sg13_hv_pmos w=3u l=0.4u  as=1.02p ad=1.02p ps=6.68u pd=6.68u
xt0on   t0    t0n   vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt0op   t0    t0n   vdd vdd sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

xt1in   t1n   trim1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt1ip   t1n   trim1 vdd vdd sg13_hv_pmos w=3u l=0.4u  as=1.02p ad=1.02p ps=6.68u pd=6.68u
xt1on   t1    t1n   vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt1op   t1    t1n   vdd vdd sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

xt2in   t2n   trim2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2ip   t2n   trim2 vdd vdd sg13_hv_pmos w=3u l=0.4u  as=1.02p ad=1.02p ps=6.68u pd=6.68u
xt2on   t2    t2n   vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2op   t2    t2n   vdd vdd sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwpdi   pdi   vss 50f
cwpdb   pdb   vss 50f
cwt0    t0    vss 50f
cwt1    t1    vss 50f
cwt2    t2    vss 50f
cwpdn   pdn   vss 2f
cwpdm   pdm   vss 2f
cwt0n   t0n   vss 2f
cwt1n   t1n   vss 2f
cwt2n   t2n   vss 2f

.ends ctrl

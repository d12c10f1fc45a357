* ============================================================================
* cmfb_amp.spice    continuous-time CMFB, two sensing pairs
* ============================================================================
* Every MOS is one finger per 16 um or less, with as = ad = W x 0.34u and
* ps = pd = 2 (W + ng x 0.34u).

.subckt cmfb_amp vp vn vcm vcmfb vbn pd vdd vss

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
xmip     pdb    pd     vdd    vdd  sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin     pdb    pd     vss    vss  sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Sensing pairs
* ----------------------------------------------------------------------------
* A rise of vp or vn takes current from the vcm side, so the diode carries
* less and vcmfb rises. The pairs are wide because the diode load leaves a
* sense gain of only about two, and the static common-mode error is the
* trim loads' imbalance divided by that gain.
xm1s     sum    vp     src1   vss  sg13_hv_nmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
xm1r     vcmfb  vcm    src1   vss  sg13_hv_nmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
xm2s     sum    vn     src2   vss  sg13_hv_nmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
xm2r     vcmfb  vcm    src2   vss  sg13_hv_nmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u

* ----------------------------------------------------------------------------
* Tails, two units each, opened in power-down
* ----------------------------------------------------------------------------
xms1     src1   pdb    tc1    vss  sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt1     tc1    vbn    ts1    vss  sg13_hv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrt1     ts1    vss    vss    rppd w=2u l=19u
xms2     src2   pdb    tc2    vss  sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2     tc2    vbn    ts2    vss  sg13_hv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrt2     ts2    vss    vss    rppd w=2u l=19u

* ----------------------------------------------------------------------------
* Loads, two PU units a side
* ----------------------------------------------------------------------------
* The signal side's diode (2 PU) feeds a 1.5 PU copy into vcmfb, and the vcm
* side keeps a 0.5 PU diode. At balance that diode carries its unit current,
* so vcmfb sits at the vbp level, while a common-mode step moves it 7 times
* as far as a 2 PU diode alone would. The gain holds pair C within a few mV
* of vcm against cell A's own imbalance.
xrlr     vdd    lrs    vss    rppd w=0.5u l=19u
xmlr     vcmfb  vcmfb  lrs    vdd  sg13_hv_pmos w=8u   l=1u        as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrlm     vdd    lms    vss    rppd w=1.5u l=19u
xmlm     vcmfb  sum    lms    vdd  sg13_hv_pmos w=24u  l=1u   ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u
xrls     vdd    lss    vss    rppd w=2u l=19u
xmls     sum    sum    lss    vdd  sg13_hv_pmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u

* ----------------------------------------------------------------------------
* Power-down clamp
* ----------------------------------------------------------------------------
xkfb     vcmfb  pdb    vdd    vdd  sg13_hv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwfb     vcmfb  vss  15f
cwsum    sum    vss  10f
cwsrc1   src1   vss  5f
cwsrc2   src2   vss  5f
cwpdb    pdb    vss  5f

.ends cmfb_amp

* ============================================================================
* bias_gen.spice    bias lines, transconductance reference, fast-settle
* ============================================================================
* Every MOS is one finger per 16 um or less, with as = ad = W x 0.34u and
* ps = pd = 2 (W + ng x 0.34u).

.subckt bias_gen ibias pd vbn vbnc vbp vbpc vcmb vbsf vdd vss

* ----------------------------------------------------------------------------
* Reference diode at the pin
* ----------------------------------------------------------------------------
* The follower line vbsf and its fast replica are fed forward from this
* diode, with no loop and so no off state.
xmref    ibias  ibias  sref   vss  sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrref    sref   vss    vss    rppd w=1u l=19u

* ----------------------------------------------------------------------------
* Transconductance reference, M2 replicas
* ----------------------------------------------------------------------------
* The gm_cell lines vbp, vbnc, vbpc and vcmb carry a current that holds gm
* of a 4u/0.4u PMOS near 1/(10 kohm of rppd), and so M2's near 1/(2.5 kohm),
* so that the local loop's lag follows rppd as the lead across R does. The
* unit current is 20 uA at tt and 27 C, as from the pin, and about 15 to
* 29 uA over the corners. gpa is one M2 unit, gpb four over rppd with its
* bulk on its source.
xgpa     gg     gg     vdd    vdd  sg13_hv_pmos w=4u   l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgpb     gn     gg     gsb    gsb  sg13_hv_pmos w=16u  l=0.4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xgrb     vdd    gsb    vss    rppd w=1u l=38.5u

* NMOS pair as the pin diode, so gn feeds as ibias does
xgna     gg     gn     gas    vss  sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgra     gas    vss    vss    rppd w=1u l=19u
xgnb     gn     gn     gbs    vss  sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgrnb    gbs    vss    vss    rppd w=1u l=19u

* start-up: gst pulls gg down until gn carries current, 2 to 3 uA idle;
* during the shot a second pull-up starts the loop within 20 ns at
* 125 C and 3.0 V with bcs passives, where the idle one alone took 50 ns
xrgst    vdd    gsr    vss    rppd w=0.5u l=500u
xgpst    gst    pd     gsr    vdd  sg13_hv_pmos w=1u   l=20u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpsk    gst    shotb  vdd    vdd  sg13_hv_pmos w=1u   l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnst    gst    gn     vss    vss  sg13_hv_nmos w=20u  l=1u   as=6.8p  ad=6.8p  ps=41.4u pd=41.4u
xgmst    gg     gst    vss    vss  sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* PMOS unit diodes, four from the pin and two from the reference
* ----------------------------------------------------------------------------
* The feeds run at about 2.2 V drain against 1 V at the pin, which adds 4%
* at tt, so their width is trimmed by that much. praw feeds vbsf alone,
* traw feeds vbnc, vcmb, vbn and the one-shot's delay.
xmpf     praw   ibias  fps    vss  sg13_hv_nmos w=15.4u l=1u  as=5.24p ad=5.24p ps=31.5u pd=31.5u
xrpf     fps    vss    vss    rppd w=4u l=19u
xrpd     vdd    pds    vss    rppd w=4u l=19u
xmpd     praw   praw   pds    vdd  sg13_hv_pmos w=64u  l=1u   ng=4 as=21.8p ad=21.8p ps=131u pd=131u

xmtf     traw   gn     tfs    vss  sg13_hv_nmos w=7.7u l=1u   as=2.62p ad=2.62p ps=16.1u pd=16.1u
xrtf     tfs    vss    vss    rppd w=2u l=19u
xrtd     vdd    tds    vss    rppd w=2u l=19u
xmtd     traw   traw   tds    vdd  sg13_hv_pmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u

* ----------------------------------------------------------------------------
* X-source bias, vbp diode of two units over 0.35 V of rppd
* ----------------------------------------------------------------------------
xmqf     qraw   gn     qfs    vss  sg13_hv_nmos w=7.7u l=1u   as=2.62p ad=2.62p ps=16.1u pd=16.1u
xrqf     qfs    vss    vss    rppd w=2u l=19u
xrqd     vdd    qds    vss    rppd w=2u l=67u
xmqd     qraw   qraw   qds    vdd  sg13_hv_pmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u

* ----------------------------------------------------------------------------
* Follower sink bias vbsf from the pin, CMFB tail bias vbn from the reference
* ----------------------------------------------------------------------------
* cmfb_amp's tail follows the cells' currents, so that its balanced output
* stays at the level that cell A's trim needs; from the pin it left pair C
* 11 mV low at ff_hot.
xrnf     vdd    fns    vss    rppd w=2u l=19u
xmnf     nraw   praw   fns    vdd  sg13_hv_pmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
xmnd     nraw   nraw   nds    vss  sg13_hv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrnd     nds    vss    vss    rppd w=2u l=19u

xrntf    vdd    ntfs   vss    rppd w=2u l=19u
xmntf    ntraw  traw   ntfs   vdd  sg13_hv_pmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
xmntd    ntraw  ntraw  ntds   vss  sg13_hv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrntd    ntds   vss    vss    rppd w=2u l=19u

* ----------------------------------------------------------------------------
* vbpc cascode level and vbnc tail and sink level, two units each
* ----------------------------------------------------------------------------
* A cascode-sized diode over 0.4 V of rppd puts the unit drain 0.4 V from
* its rail at every corner.
xmcf     pcraw  gn     cfs    vss  sg13_hv_nmos w=7.7u l=1u   as=2.62p ad=2.62p ps=16.1u pd=16.1u
xrcf     cfs    vss    vss    rppd w=2u l=19u
xrcd     vdd    cds    vss    rppd w=2u l=76u
xmcd     pcraw  pcraw  cds    vdd  sg13_hv_pmos w=32u  l=0.5u ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u

xrgf     vdd    gfs    vss    rppd w=2u l=19u
xmgf     ncraw  traw   gfs    vdd  sg13_hv_pmos w=32u  l=1u   ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
* vbnc unit: 8u/1u over 0.25 V of rppd at 20 uA
xmgd     ncraw  ncraw  gds    vss  sg13_hv_nmos w=16u  l=1u   as=5.44p ad=5.44p ps=32.7u pd=32.7u
xrgd     gds    vss    vss    rppd w=2u l=47.5u

* ----------------------------------------------------------------------------
* Fast replica, on from pd falling until just after the shot
* ----------------------------------------------------------------------------
* Three to nine times the units of the main diodes (six for vbpc, whose
* 0.4 V of degeneration makes it slow, nine for vbp, the heaviest line), at
* the same unit density, so the replica lines land where the main ones
* settle. The NMOS feeds are switched at their gates and the PMOS feeds at
* their drains, so that no switch drop takes feed current.
xsir     ibias  boost  ibrep  vss  sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkir     ibrep  boostb vss    vss  sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmpfr    prep   ibrep  pfrs   vss  sg13_hv_nmos w=46.2u l=1u  ng=3 as=15.7p ad=15.7p ps=94.4u pd=94.4u
xrpfr    pfrs   vss    vss    rppd w=12u l=19u
xrpdr    vdd    pdrs   vss    rppd w=12u l=19u
xmpdr    prep   prep   pdrs   vdd  sg13_hv_pmos w=192u l=1u   ng=12 as=65.3p ad=65.3p ps=392u pd=392u

xrnfr    vdd    nfrs   vss    rppd w=12u l=19u
xmnfr    nfr    prep   nfrs   vdd  sg13_hv_pmos w=192u l=1u   ng=12 as=65.3p ad=65.3p ps=392u pd=392u
xsnfr    nfr    boost  nrep   vss  sg13_hv_nmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmndr    nrep   nrep   ndrs   vss  sg13_hv_nmos w=48u  l=1u   ng=3 as=16.3p ad=16.3p ps=98u pd=98u
xrndr    ndrs   vss    vss    rppd w=12u l=19u

* The reference's lines start some 20 ns after the pin's, so vbp takes nine
* units (180 uA at tt) and vcmb and vbnc a replica of their own: the load
* lines vbp and vcmb must still settle ahead of the tail line vbnc.
xsgr     gn     boost  gnrep  vss  sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkgr     gnrep  boostb vss    vss  sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqfr    qrep   gnrep  qfrs   vss  sg13_hv_nmos w=69.3u l=1u  ng=5 as=23.6p ad=23.6p ps=142u pd=142u
xrqfr    qfrs   vss    vss    rppd w=18u l=19u
xrqdr    vdd    qdrs   vss    rppd w=18u l=67u
xmqdr    qrep   qrep   qdrs   vdd  sg13_hv_pmos w=288u l=1u   ng=18 as=97.9p ad=97.9p ps=588u pd=588u

xmtfr    trep   gnrep  tfrs   vss  sg13_hv_nmos w=46.2u l=1u  ng=3 as=15.7p ad=15.7p ps=94.4u pd=94.4u
xrtfr    tfrs   vss    vss    rppd w=12u l=19u
xrtdr    vdd    tdrs   vss    rppd w=12u l=19u
xmtdr    trep   trep   tdrs   vdd  sg13_hv_pmos w=192u l=1u   ng=12 as=65.3p ad=65.3p ps=392u pd=392u

xmcfr    pcrep  gnrep  cfrs   vss  sg13_hv_nmos w=46.2u l=1u  ng=3 as=15.7p ad=15.7p ps=94.4u pd=94.4u
xrcfr    cfrs   vss    vss    rppd w=12u l=19u
xrcdr    vdd    cdrs   vss    rppd w=12u l=76u
xmcdr    pcrep  pcrep  cdrs   vdd  sg13_hv_pmos w=192u l=0.5u ng=12 as=65.3p ad=65.3p ps=392u pd=392u

xrgfr    vdd    gfrs   vss    rppd w=6u l=19u
xmgfr    gfr    trep   gfrs   vdd  sg13_hv_pmos w=96u  l=1u   ng=6 as=32.6p ad=32.6p ps=196u pd=196u
xsgfr    gfr    boost  ncrep  vss  sg13_hv_nmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmgdr    ncrep  ncrep  gdrs   vss  sg13_hv_nmos w=48u  l=1u   ng=3 as=16.3p ad=16.3p ps=98u pd=98u
xrgdr    gdrs   vss    vss    rppd w=6u l=47.5u

* ----------------------------------------------------------------------------
* Line filters
* ----------------------------------------------------------------------------
* About 200 kHz with the loads on each line.
xfn      ntraw  vbn    vss    rppd w=0.5u l=312u
xcn      vbn    vss    cap_cmim w=26u l=26u
xfs      nraw   vbsf   vss    rppd w=0.5u l=786u
xcs      vbsf   vss    cap_cmim w=26u l=26u
xfnc     ncraw  vbnc   vss    rppd w=0.5u l=520u
xcnc     vbnc   vss    cap_cmim w=26u l=26u
xfp      qraw   vbp    vss    rppd w=0.5u l=224u
xcp      vbp    vdd    cap_cmim w=26u l=26u
xfpc     pcraw  vbpc   vss    rppd w=0.5u l=393u
xcpc     vbpc   vdd    cap_cmim w=26u l=26u
xfm      traw   vcmb   vss    rppd w=0.5u l=786u
xcm      vcmb   vdd    cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Power-down logic and one-shot
* ----------------------------------------------------------------------------
xmi1p    pdb    pd     vdd    vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi1n    pdb    pd     vss    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay line charged by the reference, so that at power-on the shot ends
* only after the reference has run for its length
xrdc     vdd    dcs    vss    rppd w=0.5u l=38u
xmdc     dly    traw   dcs    vdd  sg13_hv_pmos w=6u   l=1u   as=2.04p ad=2.04p ps=12.7u pd=12.7u
xkdl     dly    pd     vss    vss  sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd      dly    vss    cap_cmim w=32u l=32u

xmi2p    dlyb   dly    vdd    vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n    dlyb   dly    vss    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3p    dlyo   dlyb   vdd    vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi3n    dlyo   dlyb   vss    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shot is high from pd falling until the delayed pdb arrives
xmo1p    orm    pd     vdd    vdd  sg13_hv_pmos w=8u  l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmo2p    shot   dlyo   orm    vdd  sg13_hv_pmos w=8u  l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmo1n    shot   pd     vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2n    shot   dlyo   vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi4p    shotb  shot   vdd    vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi4n    shotb  shot   vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost outlasts the shot by about 20 ns, so the replica is switched off
* only after the lines have been handed back to the filters
xrd2     dlyo   dly2   vss    rppd w=0.5u l=118u
xcd2     dly2   vss    cap_cmim w=18u l=18u
xmi5p    dly2b  dly2   vdd    vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi5n    dly2b  dly2   vss    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi6p    dlyl   dly2b  vdd    vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi6n    dlyl   dly2b  vss    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1p    brm    pd     vdd    vdd  sg13_hv_pmos w=8u  l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmb2p    boost  dlyl   brm    vdd  sg13_hv_pmos w=8u  l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmb1n    boost  pd     vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n    boost  dlyl   vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi7p    boostb boost  vdd    vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi7n    boostb boost  vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Filter bypass during the shot
* ----------------------------------------------------------------------------
xbn      ntraw  shot   vbn    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs      nrep   shot   vbsf   vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbnc     ncrep  shot   vbnc   vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp      qrep   shotb  vbp    vdd  sg13_hv_pmos w=24u l=0.5u as=8.16p ad=8.16p ps=48.7u pd=48.7u
xbpc     pcrep  shotb  vbpc   vdd  sg13_hv_pmos w=8u  l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xbpcn    pcrep  shot   vbpc   vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm      trep   shotb  vcmb   vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* half-size dummies take back the switch charge on the line side
xdn      vbn    shotb  vbn    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xds      vbsf   shotb  vbsf   vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnc     vbnc   shotb  vbnc   vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp      vbp    shot   vbp    vdd  sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xdpc     vbpc   shot   vbpc   vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpcn    vbpc   shotb  vbpc   vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdm      vcmb   shot   vcmb   vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
xkin     ibias  pd     vss    vss  sg13_hv_nmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkgn     gn     pd     vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkgst    gst    pd     vss    vss  sg13_hv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkgg     gg     pdb    vdd    vdd  sg13_hv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkn      vbn    pd     vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xks      vbsf   pd     vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xknc     vbnc   pd     vss    vss  sg13_hv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkp      vbp    pdb    vdd    vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkpc     vbpc   pdb    vdd    vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkm      vcmb   pdb    vdd    vdd  sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwref    ibias  vss  20f
cwn      nraw   vss  15f
cwnt     ntraw  vss  15f
cwp      praw   vss  15f
cwt      traw   vss  15f
cwgg     gg     vss  10f
cwgn     gn     vss  15f
cwgnrep  gnrep  vss  10f
cwtrep   trep   vss  20f
cwq      qraw   vss  10f
cwnc     ncraw  vss  10f
cwpc     pcraw  vss  10f
cwshot   shot   vss  20f
cwshotb  shotb  vss  20f
cwprep   prep   vss  20f
cwqrep   qrep   vss  10f
cwnrep   nrep   vss  20f
cwibrep  ibrep  vss  10f
cwboost  boost  vss  30f
cwboostb boostb vss  30f
cwpdb    pdb    vss  15f

.ends bias_gen

* ============================================================================
* gm_cell.spice    degenerated transconductor, super source followers
* ============================================================================
* Current into outp rises with inp - inn. Each input NMOS is held by a
* super source follower whose feedback device is a PMOS from VDD. The input
* bulk stays on VSS, so body effect leaves the follower a gain near 0.8 and R
* is sized for 500 uS at tt rather than for 1/R.
* Junctions: outer strips 0.34u, inner strips 0.38u, drains on inner strips.

* ----------------------------------------------------------------------------
* One follower
* ----------------------------------------------------------------------------
* x_drive (M1 drain) and x_gate (M2, M3 gates) are one net in the cell. They
* are separate ports so that the loop bench can break the loop between them.
.subckt gm_follower in s x_drive x_gate out vbn vbnc vbp vbpc vcg pdb vdd vss
* X source, 7 PU: M1's gm sets the loop bandwidth
xrx     vdd     ax      vss  rppd         w=7u   l=19u
xmx     cx      vbp     ax   vdd  sg13_hv_pmos w=112u l=1u   ng=2 as=38.08p ad=21.28p ps=225.36u pd=112.76u
xmxc    x_drive vbpc    cx   vdd  sg13_hv_pmos w=56u  l=0.5u ng=2 as=19.04p ad=10.64p ps=113.36u pd=56.76u

* M1, shortest channel for a fast loop
xm1     x_drive in      s    vss  sg13_hv_nmos w=20u  l=0.45u ng=2 as=6.8p  ad=3.8p   ps=41.36u  pd=20.76u

* M2 feedback and M3 copy, equal, undegenerated and small for a light X node
xm2     d2      x_gate  vdd  vdd  sg13_hv_pmos w=16u  l=0.4u ng=2 as=5.44p  ad=3.04p  ps=33.36u  pd=16.76u
xm2c    s       vcg     d2   vdd  sg13_hv_pmos w=32u  l=0.4u ng=2 as=10.88p ad=6.08p  ps=65.36u  pd=32.76u
xm3     d3      x_gate  vdd  vdd  sg13_hv_pmos w=16u  l=0.4u ng=2 as=5.44p  ad=3.04p  ps=33.36u  pd=16.76u
xm3c    out     vcg     d3   vdd  sg13_hv_pmos w=32u  l=0.4u ng=2 as=10.88p ad=6.08p  ps=65.36u  pd=32.76u

* tail, 14 NU, so M2 keeps 140 uA against a 50 uA signal peak
xmtc    s       vbnc    ct   vss  sg13_hv_nmos w=56u  l=0.5u ng=4 as=14.84p ad=10.64p ps=86.12u  pd=57.52u
xmt     ct      vbn     at   vss  sg13_hv_nmos w=56u  l=1u   ng=4 as=14.84p ad=10.64p ps=86.12u  pd=57.52u
xrt     at      vss     vss  rppd         w=14u  l=19u

* X to VDD in power-down, so M2 and M3 are off
xmoff   x_drive pdb     vdd  vdd  sg13_hv_pmos w=1u   l=0.5u      as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

cwire_x x_drive vss 3f
cwire_s s       vss 5f
.ends gm_follower

* ----------------------------------------------------------------------------
* Cell with its loops open
* ----------------------------------------------------------------------------
.subckt gm_open inp inn outp outn vcmfb vbn vbnc vbp vbpc pd vdd vss
+ xp_drive xp_gate xn_drive xn_gate

* power-down inverter
xmpdp   pdb     pd      vdd  vdd  sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdn   pdb     pd      vss  vss  sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xfp     inp sp xp_drive xp_gate outp vbn vbnc vbp vbpc vcg pdb vdd vss  gm_follower
xfn     inn sn xn_drive xn_gate outn vbn vbnc vbp vbpc vcg pdb vdd vss  gm_follower

* M2/M3 cascode gate, 0.8 V below a PU diode (20 uA through 40 kohm)
xrvg    vdd     avg     vss  rppd         w=1u   l=19u
xmvg    dvg     dvg     avg  vdd  sg13_hv_pmos w=16u  l=1u   as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrvs    dvg     vcg     vss  rppd         w=0.5u l=77u
xmvd    vcg     vbn     svg  vss  sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xrvd    svg     vss     vss  rppd         w=1u   l=19u

* degeneration, sized with the follower gain for 500 uS at tt
xrg     sp      sn      vss  rppd         w=2u   l=12.1u

* The lead zero of 165 fF across R cancels the followers' residual lag, so
* the gyrator keeps a positive Q up to 24 MHz.
xrcl    sp      cla     vss  rppd         w=2u   l=1u
xcl     cla     sn      cap_cmim          w=10.4u l=10.4u

* Output sinks, 8 NU, balance M3's 140 uA plus the 20 uA trim. Each sink's
* cascode gate is the opposite input, which adds a little phase lead to the
* output current at no DC cost.
xmocp   outp    inn     cop  vss  sg13_hv_nmos w=12u  l=0.5u ng=2 as=4.08p  ad=2.28p  ps=25.36u pd=12.76u
xmop    cop     vbn     aop  vss  sg13_hv_nmos w=32u  l=1u   ng=2 as=10.88p ad=6.08p  ps=65.36u pd=32.76u
xrop    aop     vss     vss  rppd         w=8u   l=19u
xmocn   outn    inp     con  vss  sg13_hv_nmos w=12u  l=0.5u ng=2 as=4.08p  ad=2.28p  ps=25.36u pd=12.76u
xmon    con     vbn     aon  vss  sg13_hv_nmos w=32u  l=1u   ng=2 as=10.88p ad=6.08p  ps=65.36u pd=32.76u
xron    aon     vss     vss  rppd         w=8u   l=19u

* common-mode trim, 1 PU each, balanced at vcmfb = vbp
xrcp    vdd     acp     vss  rppd         w=1u   l=19u
xmcp    ccp     vcmfb   acp  vdd  sg13_hv_pmos w=16u  l=1u   as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmccp   outp    vbpc    ccp  vdd  sg13_hv_pmos w=16u  l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrcn    vdd     acn     vss  rppd         w=1u   l=19u
xmcn    ccn     vcmfb   acn  vdd  sg13_hv_pmos w=16u  l=1u   as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmccn   outn    vbpc    ccn  vdd  sg13_hv_pmos w=16u  l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

cwire_vcg  vcg  vss 5f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
.ends gm_open

* ----------------------------------------------------------------------------
* Cell
* ----------------------------------------------------------------------------
.subckt gm_cell inp inn outp outn vcmfb vbn vbnc vbp vbpc pd vdd vss
xcell   inp inn outp outn vcmfb vbn vbnc vbp vbpc pd vdd vss xp xp xn xn  gm_open
.ends gm_cell

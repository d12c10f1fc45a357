* ============================================================================
* lpf_top.spice    24 MHz third-order elliptic gm-C low-pass
* ============================================================================
* Doubly terminated ladder at 2 kohm per side. The source's own 50 ohm per
* side completes RS. Capacitor values are node totals: cpar_* is what the
* devices on each node already give, taken off the drawn part.
*   N1      cell A input 33 fF, cell B output 34, C2 off units 48, wires 65
*   N2      cell A input 33, cell B output 34, follower 28, C2 switches at
*           code 3 186, wires 50
*   pair C  set inside fl_ind, from its extraction

.subckt lpf_top inp inn outp outn ibias pd trim0 trim1 trim2 vdd vss
+ cpar_n1=0.18p cpar_n2=0.33p cpar_c2=0

* ----------------------------------------------------------------------------
* Control and bias
* ----------------------------------------------------------------------------
xctrl  pd trim0 trim1 trim2 pdi pdb t0 t1 t2 vdd vss  ctrl
xbias  ibias pdi vbn vbnc vbp vbpc vcmb vbsf vdd vss  bias_gen

* ----------------------------------------------------------------------------
* Common-mode reference of node pair C
* ----------------------------------------------------------------------------
* The CMFBs hold pair C at the input common mode, taken at the pins through
* 2 x 100 kohm, so that both cells of each gyrator sit at the ladder's level
* at every supply. bias_gen's vdd/2 (vcm_div) sits 150 mV off at 3.0 V and
* moved L by 9% at ss_hot, so it is left unused.
xrcm_p  inp vcm vss  rppd  w=0.5u l=192u
xrcm_n  inn vcm vss  rppd  w=0.5u l=192u
xccm    vcm vss      cap_cmim  w=36u l=36u

* ----------------------------------------------------------------------------
* Source terminations, 1.95 kohm rppd per side
* ----------------------------------------------------------------------------
xrs_p  inp n1p vss  rppd  w=4u l=29.8u
xrs_n  inn n1n vss  rppd  w=4u l=29.8u

* ----------------------------------------------------------------------------
* C1, 3.70 pF per side
* ----------------------------------------------------------------------------
xc1_p  n1p vss t0 t1 t2 vss  trim_cap  cnom=3.70p cpar={cpar_n1}
xc1_n  n1n vss t0 t1 t2 vss  trim_cap  cnom=3.70p cpar={cpar_n1}

* ----------------------------------------------------------------------------
* L2, 13.94 uH per side, with C2 of 1.39 pF across it
* ----------------------------------------------------------------------------
xl2_p  n1p n2p t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pdi pdb vdd vss  fl_ind
xl2_n  n1n n2n t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pdi pdb vdd vss  fl_ind
xc2_p  n1p n2p t0 t1 t2 vss  trim_cap  cnom=1.39p cpar={cpar_c2} floating=1
xc2_n  n1n n2n t0 t1 t2 vss  trim_cap  cnom=1.39p cpar={cpar_c2} floating=1

* ----------------------------------------------------------------------------
* C3, 3.70 pF per side, and RL of 4.00 kohm across N2P-N2N
* ----------------------------------------------------------------------------
xc3_p  n2p vss t0 t1 t2 vss  trim_cap  cnom=3.70p cpar={cpar_n2}
xc3_n  n2n vss t0 t1 t2 vss  trim_cap  cnom=3.70p cpar={cpar_n2}
xrl    n2p n2n vss  rppd  w=2u l=30.68u

* ----------------------------------------------------------------------------
* Output followers into the ADC
* ----------------------------------------------------------------------------
xbuf_p  n2p outp vbsf pdi vdd vss  sf_buf
xbuf_n  n2n outn vbsf pdi vdd vss  sf_buf

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwire_n1p  n1p vss  20f
cwire_n1n  n1n vss  20f
cwire_n2p  n2p vss  20f
cwire_n2n  n2n vss  20f
cwire_vbn  vbn vss  60f
cwire_vbp  vbp vss  60f
cwire_vcm  vcm vss  30f
.ends lpf_top

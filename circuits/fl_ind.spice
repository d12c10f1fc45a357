* ============================================================================
* fl_ind.spice    floating inductor, gyrator of two gm_cells
* ============================================================================
* L = CL/Gm^2 with CL = 6.97p/2 across node pair C (cp, cn). Cell A senses
* a-b onto pair C; cell B, driven from pair C, draws current out of a and
* into b. gm_cell drives current into outp when inp rises, so cell B's outn
* lands on a: the opposite wiring gives a negative inductor.

.subckt fl_ind a b t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pd pdb vdd vss

* ----------------------------------------------------------------------------
* Gyrator
* ----------------------------------------------------------------------------
xcell_a  a  b  cp cn vcmfb_a vbnc vbp vbpc pd vdd vss  gm_cell
xcell_b  cp cn b  a  vcmb    vbnc vbp vbpc pd vdd vss  gm_cell

* cell B has no CMFB of its own: its outputs carry the ladder's signal
xcmfb    cp cn vcm vcmfb_a vbn pd vdd vss  cmfb_amp

* ----------------------------------------------------------------------------
* Node pair C, trimmed with the ladder
* ----------------------------------------------------------------------------
* cpar is cell A's output (24 fF), cell B's input (52 fF), the CMFB's input
* (74 fF) and the drawn wiring, 57 fF on each node in the extraction.
xcap_p   cp vss t0 t1 t2 vss  trim_cap  cnom=6.97p cpar=0.21p
xcap_n   cn vss t0 t1 t2 vss  trim_cap  cnom=6.97p cpar=0.21p

* ----------------------------------------------------------------------------
* Power-down hold of b and of pair C at a
* ----------------------------------------------------------------------------
* N2 has no DC path of its own, so b is shorted to a in power-down. Pair C
* is held at a too, so that the CMFB starts near its level rather than
* slewing 7 pF from a rail with the 20 uA trim of cell A. In power-down pdb
* pulls hold up. Otherwise hold is the drain node of a one-unit replica of
* a gm_cell tail against 0.8 units of its X-node source, so the holds stay
* closed until the tail could carry M2's share, after PD falls and at
* power-on alike. A starved tail turns M2 and M3 off, and cell A then pulls
* pair C down faster than the CMFB can pull it up.
xhold_pu   hold   pdb  vdd    vdd  sg13_hv_pmos w=1u    l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* source, 0.8 of an X-source unit (16 uA), degenerated as the X source
xhold_rps  vdd    hps  vss    rppd              w=0.8u  l=67u
xhold_ps   hold   vbp  hps    vdd  sg13_hv_pmos w=12.8u l=1u   as=4.35p ad=4.35p ps=27.1u  pd=27.1u

* sink, one tail unit (20 uA), degenerated as the tail
xhold_ns   hold   vbnc hns    vss  sg13_hv_nmos w=8u    l=1u   as=2.72p ad=2.72p ps=16.7u  pd=16.7u
xhold_rns  hns    vss  vss    rppd              w=1u    l=47.5u

xhold_sw   a    hold b   vss sg13_hv_nmos  w=4u l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 2 kohm on, so 7 pF behind RS settles in some 30 ns
xhold_cp   a    hold cp  vss sg13_hv_nmos  w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_cn   a    hold cn  vss sg13_hv_nmos  w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends fl_ind

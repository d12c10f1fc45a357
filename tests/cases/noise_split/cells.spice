* ============================================================================
* cells.spice    block cells for the noise split tests
* ============================================================================

.subckt gm_open inp inn out vdd vss
xm1  out inp tail vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p
+ ps=8.68u pd=8.68u
xrt  tail vss vss  rppd w=1u l={19u*1}
.ends gm_open

.subckt gm_cell inp inn out vdd vss
xcell  inp inn out vdd vss  gm_open
.ends gm_cell

.subckt fl_ind a b vdd vss
xcell_a  a b c vdd vss  gm_cell
xcell_b  c vss b vdd vss  gm_cell
.ends fl_ind

.subckt sf_buf in out vdd vss
xfol  vdd in out vss  sg13_hv_nmos w=10u l=0.5u ng=16
.ends sf_buf

.subckt lpf_top inp outp vdd vss
+ cpar=0.1p
xrl    inp outp vss  rppd w=2u l=30.68u
xl2_p  inp n2 vdd vss  fl_ind
xbuf_p n2 outp vdd vss  sf_buf
.ends lpf_top

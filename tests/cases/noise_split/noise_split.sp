noise split case: a small filter with the block cells of lpf_top
* ============================================================================
* noise_split.sp    hierarchy for the noise split tests
* ============================================================================
.include cells.spice

rsource_p  in_src  inp  50
xdut  inp outp vdd 0  lpf_top

.control
noise v(outp) vsource dec 50 1e6 20e6 1
print all > noise_split.txt
.endc
.end

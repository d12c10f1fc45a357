noise bench: input-referred noise of lpf_top, 1 to 20 MHz
* ============================================================================
* noise.sp    output noise over the 1 MHz gain, trimmed code
* ============================================================================

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vin_n     in_n_src  0  dc {vincm} ac 0.5 180
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code

ac lin 1 1e6 1e6
let noise_gain = mag(v(outp) - v(outn))
set noise_gain_value = "$&noise_gain"

noise v(outp, outn) vin_p dec 50 1e6 20e6
let vn_in_uvrms = 1e6*onoise_total/$noise_gain_value
let vn_out_uvrms = 1e6*onoise_total
print vn_in_uvrms vn_out_uvrms

* Input-referred spectrum for the plots. The spectrum's plot is the one
* made just before the integrated one, and its number depends on the runs
* before it, so it is reached with previous.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end

noise bench: input-referred noise of lpf_top, 1 to 20 MHz
* ============================================================================
* noise.sp    output noise over the 1 MHz gain, trimmed code
* ============================================================================
* vin_n mirrors vin_p about vincm, so that the AC drive is 0.5 V on each
* side as in the other benches, and the noise analysis, which drives its
* input source alone with 1 V, sees 2 V across the inputs. The 1 MHz gain is
* then taken from the noise analysis itself, which needs no operating point
* of its own.

* KLU does not serve .noise
.options sparse

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vcm_ref   cm_ref    0  {vincm}
ein_n     in_n_src  cm_ref  in_p_src  cm_ref  -1
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code

noise v(outp, outn) vin_p dec 50 1e6 20e6
set noise_totals = $curplot

* The spectrum's plot is the one made just before the integrated one, and
* its number depends on the runs before it, so it is reached with previous.
setplot previous
let noise_gain = onoise_spectrum[0]/inoise_spectrum[0]/2
let vn_in_uvrms = 1e6*{$noise_totals}.onoise_total/noise_gain
let vn_out_uvrms = 1e6*{$noise_totals}.onoise_total
print vn_in_uvrms vn_out_uvrms

* input-referred spectrum for the plots, per volt across the inputs
let inoise_spectrum = 2*inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end

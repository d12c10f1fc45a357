noise_split bench: per-device output noise of lpf_top, 1 to 20 MHz
* ============================================================================
* noise_split.sp    integrated noise of every device, trimmed code
* ============================================================================

* KLU does not serve .noise
.options sparse

.include filter_fixture.inc

vin_p     in_p_src  0  dc {vincm} ac 0.5
vin_n     in_n_src  0  dc {vincm} ac 0.5 180
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code

* ----------------------------------------------------------------------------
* Gain at 1 MHz
* ----------------------------------------------------------------------------
ac lin 1 1e6 1e6
let noise_gain = mag(v(outp) - v(outn))
set noise_gain_value = "$&noise_gain"

* ----------------------------------------------------------------------------
* Noise, one summary over the whole band
* ----------------------------------------------------------------------------
* The integrated plot is left current by noise. Plots are numbered across
* every analysis of the session, so it is not selected by name.
noise v(outp, outn) vin_p dec 50 1e6 20e6 1
let vn_in_uvrms = 1e6*onoise_total/$noise_gain_value
let vn_out_uvrms = 1e6*onoise_total
print vn_in_uvrms vn_out_uvrms

* Every device's integrated noise goes to a file, not the log, because the
* log's name = value lines are read as the bench's figures.
let split_gain = $noise_gain_value
print all > noise_split.txt
.endc
.end

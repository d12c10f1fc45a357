two_tone bench: lpf_top with 4.5 and 5.5 MHz tones, 300 mVpp differential together
* ============================================================================
* two_tone.sp    third-order products of two coherent tones
* ============================================================================
* Outside CI (make spectra): no row reads this bench. Two equal tones at
* 4.5 and 5.5 MHz are whole harmonics of 0.5 MHz, so after 2 us of settling
* two 2 us periods are written on a uniform 0.5 ns grid for the post
* script, which reads IM3 at 3.5 and 6.5 MHz and HD3 at 13.5 and 16.5 MHz.
* tone_peak is the peak of one tone on one side, so 0.0375 V gives two
* tones of 150 mVpp differential each, 300 mVpp together, as the hd3
* bench's single tone. Sweeps of the level set it with --at.

.include filter_fixture.inc

.param tone_peak = 0.0375

* each side is the sum of two sine sources in series, through the fixture's
* source impedance
vin_p1    in_p_src  mid_p  dc {vincm} sin({vincm} {tone_peak} 4.5e6 0 0 0)   ac 0.5
vin_p2    mid_p     0      dc 0       sin(0 {tone_peak} 5.5e6 0 0 0)
vin_n1    in_n_src  mid_n  dc {vincm} sin({vincm} {tone_peak} 4.5e6 0 0 180) ac 0.5 180
vin_n2    mid_n     0      dc 0       sin(0 {tone_peak} 5.5e6 0 0 180)
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
tran 0.5n 6u 0 0.5n
linearize v(outp) v(outn)
let out_diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata two_tone_wave.txt out_diff
.endc
.end

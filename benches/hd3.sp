hd3 bench: lpf_top with a 5 MHz, 300 mVpp differential tone
* ============================================================================
* hd3.sp    third harmonic of a coherent 5 MHz tone
* ============================================================================
* One microsecond settles the filter, then ten whole cycles (2 us) are
* written on a uniform 0.5 ns grid for the FFT of the post script. Steps of
* up to 1 ns give HD3 within 0.06 dB of 0.5 ns steps after 2 us at tt,
* ss_cold and ff_hot.
* tone_peak is the peak of each side, so 0.075 V gives 300 mVpp
* differential. Sweeps of the level set it with --at.

.include filter_fixture.inc

.param tone_peak = 0.075

vin_p     in_p_src  0  dc {vincm} sin({vincm} {tone_peak} 5e6 0 0 0)   ac 0.5
vin_n     in_n_src  0  dc {vincm} sin({vincm} {tone_peak} 5e6 0 0 180) ac 0.5 180
vpd       pd_drive  0  0

.include trim_search.ctl

.control
let trim_code = $trim_best
print trim_code
tran 0.5n 3u 0 1n
linearize v(outp) v(outn)
let out_diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3_wave.txt out_diff
.endc
.end

* ============================================================================
* trim_search.ctl    27 C, 3.3 V trim code search of lpf_top
* ============================================================================
* Needs .csparam corner_vdd = {vdd} in the bench. Code 3 is run first, the
* code that brings the -3 dB frequency to 24 MHz is estimated from it (the
* capacitance is 0.780 + 0.0733 code of nominal), and that code and its
* neighbour towards 24 MHz are run. The nearest of them is kept, and the
* circuit is left at that code, at the corner's supply and temperature.
* Every code runs in this one session, so a mismatch sample keeps its die.
*
* Each code's operating point is a Newton solution from the nodesets that
* the filter benches write from a settled run at code 3 (fixture.py), with
* gmin and source stepping behind it: a transient operating point from the
* nodesets fails, so it is the last resort. A deck run without nodesets
* falls back to the 3 us transient operating point.
* The corner's own operating point stays the 3 us transient one of the
* [spice] init, from rest, so the benches' figures are those of a search
* that took a transient operating point for every code.

.control
set corner_vdd = "$&corner_vdd"
set trim_best = 3
set trim_best_error = 1e30
set trim_next = 3
let trim_done = vector(8)*0

alterparam code=3
alterparam vdd=3.3
alterparam seeded=1
reset
option temp=27
optran 1 1 1 2n 3u 0

repeat 3
  * a code already run gives the same estimate again
  if trim_done[$trim_next] > 0
    break
  end
  let trim_done[$trim_next] = 1

  * the code's pins are set in place, because a reset costs a parse of the deck
  let trim_bit0 = 3.3*($trim_next - 2*floor($trim_next/2))
  let trim_bit1 = 3.3*(floor($trim_next/2) - 2*floor($trim_next/4))
  let trim_bit2 = 3.3*floor($trim_next/4)
  alter vtrim0 dc = $&trim_bit0
  alter vtrim1 dc = $&trim_bit1
  alter vtrim2 dc = $&trim_bit2
  ac dec 40 1e6 60e6
  let trim_gain = vdb(outp, outn)
  meas ac trim_ref find trim_gain at=1e6
  let trim_level = trim_ref - 3
  meas ac trim_f3 when trim_gain=trim_level fall=1
  let trim_error = abs(trim_f3 - 24e6)
  echo trim_search code $trim_next f3 $&trim_f3
  if trim_error < $trim_best_error
    set trim_best_error = "$&trim_error"
    set trim_best = $trim_next
  end

  * next code: the estimate from this run, else the neighbour towards 24 MHz
  let trim_estimate = floor(((0.780 + 0.0733*$trim_next)*trim_f3/24e6 - 0.780)/0.0733 + 0.5)
  if trim_estimate < 0
    let trim_estimate = 0
  end
  if trim_estimate > 7
    let trim_estimate = 7
  end
  if trim_estimate = $trim_next
    if trim_f3 > 24e6
      let trim_estimate = $trim_next + 1
    else
      let trim_estimate = $trim_next - 1
    end
  end
  set trim_next = "$&trim_estimate"
  if $trim_next < 0
    set trim_next = 0
  end
  if $trim_next > 7
    set trim_next = 7
  end
end

* A transient operating point starts from the nodesets, so they are set to
* 0 V for the corner's. Every reset takes the noopiter and gmin settings of
* the start-up file, but the step and length of the last optran command, so
* the [spice] init line is given again here.
alterparam code=$trim_best
alterparam vdd=$corner_vdd
alterparam seeded=0
reset
optran 0 0 0 2n 3u 0
.endc

# bilateral-ladder

bilateral-ladder is a third-order elliptic gm-C low-pass filter with a 24 MHz
corner, for the receive path of an automotive Ethernet PHY ahead of its ADC.
It is built in IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim
capacitors, and runs from one 3.0 to 3.6 V supply. The filter is a doubly
terminated LC ladder at 2 kohm per side whose series inductor is a gyrator
of two source-degenerated transconductors and one capacitor (L = C/Gm^2).
Gm is set by an rppd resistor and every time constant is an rppd times a
cap_cmim, so a 3-bit trim of all four ladder capacitors brings the corner
back at each process corner.

The whole filter is built at transistor level, and one floating inductor is
drawn in Magic. Every filter bench runs that inductor's extraction in both
halves of the ladder, so the response figures below are extracted figures.
A Python model of the ladder (`bilateral_ladder/model.py`) takes its
parameters from the block benches at each corner. It follows the
transistors' -3 dB frequency within 1.5% at every corner (model against
extracted, the run named in section 2) and carries the
records that are too long for CI: the response over 1000 mismatch dies and
the two-tone spectra. `doc/datasheet.rst` gives every figure per corner,
and every part that is not met yet is listed in `signoff/pending`.

## 1. Block diagram

The signal path of one half is shown below. The n half is the same, and RL
sits across N2P and N2N.

```
 INP --50R-- RS --N1P--+--[gm_cell A]--> pair C <--[gm_cell B]--+--N2P--+--[sf_buf]-- OUTP (2 pF)
 (source)    1.95k     |       `-- cmfb_amp (senses pair C) --'  |       |
                      C1P ------------- C2P -------------------+      C3P
 bias_gen (gm reference, IBIAS 20 uA for the followers, PD, fast-settle) feeds every block; ctrl buffers PD and TRIM2..TRIM0.
```

The blocks are hand-written SPICE subcircuits in `circuits/`.

| Block | Function |
|---|---|
| gm_cell | degenerated transconductor, each input in a super source follower, rppd-degenerated sources |
| cmfb_amp | CMFB of node pair C with two sensing pairs |
| trim_cap | cap_cmim bank with 1, 2 and 4 units switched at the bottom plate |
| fl_ind | floating inductor: two gm_cells, two trim_caps, one cmfb_amp and the power-down holds; drawn in layout/fl_ind.tcl |
| sf_buf | NMOS source follower into the ADC |
| bias_gen | transconductance reference for the gm_cells and the CMFB, IBIAS mirror for the followers, cascode levels, power-down and fast-settle |
| ctrl | hv CMOS buffers for PD and TRIM2..TRIM0 |
| lpf_top | the whole filter |

## 2. Results at tt

The figures below are at tt (27 C, 3.3 V) and at the trim code that the 27 C
search picked (code 3). The filter figures are extracted: they come from
the drawn inductor's extraction in both halves, made by the CI run of
commit 893c6ae on a clean clone, which ended SIGNOFF PASS on both
configurations. The loop
margins are schematic figures, because their benches do not include the
drawn inductor. The datasheet in doc/ gives every corner, the mismatch
spread and the crossings.

| Row | Limit | tt | Status |
|---|---|---|---|
| -3 dB frequency | 21.6 to 26.4 MHz | 24.27 MHz | met, extracted |
| Passband ripple to 18 MHz | at most 0.6 dB | 0.147 dB | met, extracted |
| Attenuation at 40 MHz | at least 17 dB | 26.89 dB | met, extracted |
| Gain at 1 MHz | at least -10 dB | -7.52 dB | met, extracted |
| HD3, 5 MHz, 300 mVpp | at most -40 dBc | -80.5 dBc | met, extracted |
| Input-referred noise, 1 to 20 MHz | at most 200 uVrms | 150.6 uVrms | met, extracted |
| Wake error 1.5 us after PD falls | at most 0.5 dB | below 0.001 dB | met, extracted |
| Supply current at 3.3 V, 27 C | at most 6.5 mA | 3.57 mA | met, extracted |
| Local loop phase margin | at least 45 deg | 65.7 deg | met, schematic |
| CMFB phase margin | at least 45 deg | 58.2 deg | met, schematic |
| CMFB common-mode error 1 us after enable | at most 20 mV | 2.36 mV | met, extracted |
| Inductance against C/Gm^2 at 5 MHz | at most 5% | 3.44% | met, extracted |
| Inductor 1/Q at 18 MHz, codes 0, 3 and 7 (the project's own) | -0.02 to 0.02 | -0.0007 to 0.0007 | met, extracted |
| Model -3 dB frequency against the transistors | at most 3% | 1.45% | met, model against extracted |

The model row compares the model with the transistors (extracted) at the
searched code and at code 7. Every other corner meets the same rows, with
the worst noise 192.1 uVrms at ss_hot, the worst ripple 0.195 dB at ss_hot
and the inductor's 1/Q within -0.015 and +0.009 at every corner and code.
The inductor's Q follows its local loops over process and temperature
because every current of the gm_cells comes from a transconductance
reference and the lead across the degeneration resistor is MOS gate
capacitance (datasheet, section 3.3).

## 3. Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS
  is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit in `$PDK_ROOT`.
- Magic, Netgen and KLayout with the kit's set-up, for the drawn inductor.
- Python 3 with numpy, pytest, matplotlib and the klayout module
  (installed from `requirements.txt`), and GNU make.

## 4. Use

On a fresh machine with the kit, these two commands do all the set-up.

```
make          # every bench of the filter at tt, then the results table
make check    # tests, layout, layout rules and every sign-off configuration, as CI runs them
```

The other targets are listed below.

| Target | Work |
|---|---|
| `make test` | the tests of the measurement code |
| `make layout` | draws fl_ind with Magic into build/layout and writes the LVS views |
| `make layout-rules` | the project's own LU.b and wide-metal spacing check on the GDS |
| `make plot` | the layout picture in doc/ |
| `make corners` | every filter bench at every corner |
| `make crossings` | the crossings of the ranges, outside CI (`JOBS` runs at once) |
| `make noise-split` | the noise of every device at `CORNER` (default ss_hot) |
| `make model-runs` | the model bench at every corner, into build/model |
| `make mismatch` | the model over 1000 dies drawn from the block benches' mismatch samples at tt, beside the ac bench's own samples |
| `make q-codes` | the drawn inductor's Q at codes 0, 3 and 7 at every corner, into build/q |
| `make q-mismatch` | the drawn inductor's Q over ten mismatch samples at tt, into build/q |
| `make ripple-mismatch` | the response rows over forty mismatch samples at ss_cold, into build/ripple_mismatch |
| `make spectra` | two-tone spectra of the model and the transistors, and HD3 at 300, 600 and 1200 mVpp |
| `make plots` | the datasheet's plots in doc/, from the model runs and runs of their own |
| `make bench-times` | the CPU time of one run of each bench at tt, for the datasheet's table of bench times |

`signoff/ladder.toml` signs off the filter and includes the specification's
limits in `signoff/ladder.limits.toml`. `signoff/fl_ind.toml` signs off the
drawn inductor (DRC, LVS and the inductance row on its extraction).

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | ngspice benches, one per bench name of the configuration |
| bilateral_ladder/ | the model and its bench, the mismatch, spectra and plot scripts, and the measurement code: response figures, HD3 and IM3, the ac and start-up benches, the noise split, the layout rules |
| layout/ | Magic script of fl_ind, GDS finishing and the layout picture |
| tests/ | pytest tests of the measurement code, their cases and the planted faults |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| doc/ | datasheet, design review and design failures |

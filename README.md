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

This is a first cut of the whole filter at transistor level. The corners,
mismatch, the drawn inductor and the Python model come next, and every part
that is not met or not built yet is listed in `signoff/pending`.

## 1. Block diagram

The signal path of one half is shown below. The n half is the same, and RL
sits across N2P and N2N.

```
 INP --50R-- RS --N1P--+--[gm_cell A]--> pair C <--[gm_cell B]--+--N2P--+--[sf_buf]-- OUTP (2 pF)
 (source)    1.95k     |       `-- cmfb_amp (senses pair C) --'  |       |
                      C1P ------------- C2P -------------------+      C3P
 bias_gen (IBIAS 20 uA, PD, fast-settle) feeds every block; ctrl buffers PD and TRIM2..TRIM0.
```

The blocks are hand-written SPICE subcircuits in `circuits/`.

| Block | Function |
|---|---|
| gm_cell | degenerated transconductor, each input in a super source follower, cascoded sources |
| cmfb_amp | CMFB of node pair C with two sensing pairs |
| trim_cap | cap_cmim bank with 1, 2 and 4 units switched at the bottom plate |
| fl_ind | floating inductor: two gm_cells, two trim_caps, one cmfb_amp and the power-down hold |
| sf_buf | NMOS source follower into the ADC |
| bias_gen | IBIAS mirrors, cascode levels, vcm, power-down and fast-settle |
| ctrl | hv CMOS buffers for PD and TRIM2..TRIM0 |
| lpf_top | the whole filter |

## 2. Results at tt

RESULTS_TABLE

## 3. Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS
  is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit in `$PDK_ROOT`.
- Python 3 with numpy and pytest (installed from `requirements.txt`), and
  GNU make.

## 4. Use

On a fresh machine with the kit, these two commands do all the set-up.

```
make          # every bench of the filter at tt, then the results table
make check    # the tests and the whole sign-off run, as CI runs them
```

`make test` runs the measurement tests alone, and `make corners` runs every
bench at every corner. The configuration is `signoff/ladder.toml`, which
includes the specification's limits in `signoff/ladder.limits.toml`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | ngspice benches, one per bench name of the configuration |
| bilateral_ladder/ | measurement code: response figures, HD3, the ac bench |
| tests/ | pytest tests of the measurement code, and their cases |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design failures |

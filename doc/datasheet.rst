======================================================
bilateral-ladder: 24 MHz elliptic gm-C low-pass filter
======================================================

1. Description
==============

The filter is a third-order elliptic low-pass for the receive path of an
automotive Ethernet PHY, placed ahead of the ADC. It is a doubly terminated
LC ladder at 2 kohm per side. The series inductor of each half is a gyrator
of two source-degenerated transconductors (gm_cell) and node pair C, so that
L = C/Gm^2 (A Design of 20 MHz CMOS Continuous Time Low-Pass Filter Using
Linear Transconductors, section II). All four ladder capacitors take the same
3-bit trim code, which is chosen once per process corner at 27 C and 3.3 V
and held over supply and temperature. The design is built in IHP SG13G2 with
sg13_hv MOS, rppd resistors and cap_cmim capacitors, on one 3.0 to 3.6 V
supply.

Every figure in this datasheet comes from schematic netlists with junction
areas and estimated wire loads. No layout is drawn yet, and no figure comes
from an extracted layout or from the model.

2. Pins
=======

The pins of lpf_top are listed in the following table.

============  =========  ==================  =================================================
Pin           Direction  Level               Description
============  =========  ==================  =================================================
INP, INN      input      1.65 V common mode  from a 100 ohm differential source
OUTP, OUTN    output     0.6 to 0.76 V       into the ADC's 2 pF per side
IBIAS         input      about 1.05 V        20 uA into the pin; sunk to VSS in power-down
PD            input      0 or VDD            high powers the filter down
TRIM2..TRIM0  input      0 or VDD, static    trim code 0 to 7; a higher code lowers the corner
VDD, VSS      supply     3.0 to 3.6 V        the single supply
============  =========  ==================  =================================================

3. Operation
============

3.1 Ladder
----------

RS is 1.95 kohm of rppd per side, which with the source's own 50 ohm makes
the 2 kohm termination, and RL is 4.00 kohm across N2P and N2N. C1 and C3 are
3.70 pF, C2 is 1.39 pF across each inductor, and each node of pair C is
6.97 pF, all as node totals. The drawn part of each capacitor is its total
less the parasitics of the devices on that node. The passband gain is 0.5
from the double termination times the follower's gain of about 0.84.

3.2 Transconductor
------------------

Each input NMOS of gm_cell is held by a super source follower whose feedback
PMOS (M2) supplies the degeneration resistor's current, and a matched PMOS
(M3) copies that current to the output. The X-node sources drop 0.7 V on
rppd and the tails and output sinks 0.25 V, so that the current sources add
little noise, and M2 and M3 carry 80 uA each. The sinks' cascodes take a
fixed bias of their own. The local loop crosses unity at 295 to 425 MHz
over the corners. A 315 fF lead capacitor across the degeneration resistor
cancels most of the residual lag. Body effect leaves each follower a gain of
about 0.8, so the degeneration resistor is sized for 500 uS at tt rather
than for 1/R.

3.3 Common mode
---------------

The CMFB of each floating inductor senses node pair C with two NMOS pairs and
drives the trim part of cell A's output loads. Its vcm-side load is a
0.5 PU diode beside a 1.5 PU copy of the signal side's 2 PU diode, which
gives seven times the gain of a plain diode load. Its reference is the input
common mode, taken at INP and INN through 2 x 100 kohm, so that pair C sits
at the ladder's level at every supply. Cell B has no CMFB. Its trim loads sit
at vcmb, the level that balances its outputs, and its residual common-mode
current flows into the terminations.

3.4 Power-down and wake
-----------------------

PD high pulls every bias line to its rail and closes switches from N1 to N2
and to both nodes of pair C in each floating inductor, so that N2 keeps a DC
level and the CMFB starts near its final level. After PD falls, bias_gen
drives its lines from a faster replica for about 0.25 us. The holds open
only once a replica of one tail unit outruns 0.8 of an X-source unit, that
is once the tails can carry M2's share, and they behave the same way at
power-on, when the supply ramps up with PD low. The output tone is within
0.001 dB of its settled amplitude 1.5 us after PD falls.

4. Characteristics
==================

The figures below were made by ``signoff run signoff/ladder.toml`` at the
commit that carries this table, on schematic netlists. Each response figure
is at the trim code that the 27 C search picked for that process.

====================================  =====  ======  ======  =======  =======  ======  ============
Row                                   Unit   tt      ss_hot  ss_cold  ff_cold  ff_hot  Limit
====================================  =====  ======  ======  =======  =======  ======  ============
Trim code                                    3       1       1        6        6
-3 dB frequency                       MHz    24.16   23.05   23.46    24.84    24.03   21.6 to 26.4
Passband ripple to 18 MHz             dB     0.207   0.289   0.383    0.204    0.240   at most 0.6
Attenuation at 40 MHz                 dB     27.30   24.54   25.76    29.86    25.62   at least 17
Gain at 1 MHz                         dB     -7.59   -7.78   -7.60    -7.49    -7.61   at least -10
HD3, 5 MHz, 300 mVpp                  dBc    -105.1  -85.5   -98.0    -94.2    -92.7   at most -40
Input-referred noise, 1 to 20 MHz     uVrms  217.2   265.5   201.7    179.9    241.1   at most 200
Wake error at 1.5 us                  dB     <0.001  <0.001  <0.001   <0.001   <0.001  at most 0.5
Supply current at 3.3 V, 27 C         mA     4.63    4.60    4.60     4.65     4.65    at most 6.5
Local loop phase margin               deg    60.6    61.3    57.5     60.2     65.6    at least 45
CMFB phase margin                     deg    60.7    64.0    61.6     57.9     63.5    at least 45
CMFB common-mode error 1 us after PD  mV     9.4     10.6    6.9      9.1      15.1    at most 20
Inductance against C/Gm^2 at 5 MHz    %      2.43    2.10    2.27     2.71     2.66    at most 5
Inductor Q at 18 MHz, code 7                 369     176     43       -322     -40
====================================  =====  ======  ======  =======  =======  ======  ============

The -3 dB frequency at the middle code at tt (function_tt) is 24.16 MHz. Over
ten mismatch samples at tt the -3 dB frequency lies between 23.92 and
24.26 MHz, the ripple between 0.182 and 0.233 dB and the attenuation at
40 MHz between 26.31 and 28.44 dB. The power-down current at ff_hot is
0.108 uA. The inductor's Q at code 7 misses the plan's 150 at ss_cold and is
negative at the fast corners, where the residual lag of gm_cell is largest.

5. Blocks
=========

The block figures below were made by ``signoff sim signoff/ladder.toml
gm_cell bias_gen trim_cap sf_buf ctrl`` at the five corners, on schematic
netlists. The gm_cell figures are those of a lone cell with its inputs driven
through 1 kohm and its outputs held at 1.65 V.

====================================  =======  =====  ======  =======  =======  ======
Figure                                Unit     tt     ss_hot  ss_cold  ff_cold  ff_hot
====================================  =======  =====  ======  =======  =======  ======
gm_cell Gm at 1 MHz                   uS       505.9  451.8   466.5    569.8    544.3
gm_cell output resistance             kohm     2672   1328    2574     3330     2255
gm_cell output capacitance            fF       34.2   36.4    35.5     33.3     33.3
gm_cell output noise at 5 MHz         pA/rtHz  10.2   10.6    8.9      9.8      11.5
gm_cell input noise at 5 MHz          nV/rtHz  15.2   18.5    14.2     12.6     16.6
gm_cell HD3, 150 mVpp at 5 MHz        dBc      -75.8  -80.0   -79.5    -73.3    -71.2
gm_cell supply current                mA       0.85   0.84    0.83     0.85     0.87
bias_gen supply current               uA       244    243     236      245      252
bias_gen slowest line settling to 1%  ns       153    195     168      130      144
sf_buf gain at 1 MHz                  dB       -1.54  -1.73   -1.57    -1.44    -1.55
sf_buf bandwidth with 2 pF            MHz      246    203     266      280      213
trim_cap CL at code 3                 pF       6.96   7.65    7.65     6.27     6.27
====================================  =======  =====  ======  =======  =======  ======

6. Open rows
============

One binding row is missed and stays open in the pending list, and the model
row waits for the model. The whole sign-off runs made so far are listed in
the following table with the noise and common-mode figures that each gave.

===  =============================================================  ==================  ================
Run  Change                                                         Worst noise         Worst CM error
===  =============================================================  ==================  ================
1    fast gm_cell, CMFB reference at vdd/2                          260 uVrms (ss_hot)  237 mV (ff_cold)
2    CMFB reference at the input common mode                        264 uVrms (ss_hot)  167 mV (ff_cold)
3    pair C held at N1 in power-down, CMFB gain raised seven times  266 uVrms (ss_hot)  15 mV (ff_hot)
===  =============================================================  ==================  ================

Run 3 met the common-mode row. The noise is set by gm_cell, whose outputs
carry 9 to 12 pA/rtHz against a budget of 4 pA/rtHz: the feedback and copy
PMOS are not degenerated, and the tail and sink sources are degenerated by
only 0.1 V. No run has yet been aimed at the noise.

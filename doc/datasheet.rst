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

One floating inductor is drawn (section 8), and every filter bench runs its
extraction in both halves of the ladder. Each figure below is marked
extracted (the filter with the extracted inductor and schematic netlists of
the other blocks) or schematic (schematic netlists with junction areas and
estimated wire loads), and names the run that made it. No figure comes from
the model yet.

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

The figures below are extracted: every filter bench ran the drawn
inductor's extraction in both halves, with schematic netlists of the other
blocks. They were made by ``signoff sim signoff/ladder.toml BENCH --corner
CORNER``, one bench and corner per run, at commit 68b7ffe, and the
common-mode start at commit f39375d after the start bench was mended. Each
response figure is at the trim code that the 27 C search picked for that
process.

====================================  =====  ======  ======  =======  =======  ======  ============
Row                                   Unit   tt      ss_hot  ss_cold  ff_cold  ff_hot  Limit
====================================  =====  ======  ======  =======  =======  ======  ============
Trim code                                    3       0       0        6        6
-3 dB frequency                       MHz    23.72   24.15   25.04    24.56    23.18   21.6 to 26.4
Passband ripple to 18 MHz             dB     0.250   0.185   0.453    0.191    0.324   at most 0.6
Attenuation at 40 MHz                 dB     26.43   27.70   27.99    29.20    23.09   at least 17
Gain at 1 MHz                         dB     -7.52   -7.66   -7.53    -7.44    -7.56   at least -10
HD3, 5 MHz, 300 mVpp                  dBc    -77.5   -72.8   -83.5    -78.0    -63.7   at most -40
Input-referred noise, 1 to 20 MHz     uVrms  147.8   181.2   133.2    121.2    169.4   at most 200
Wake error at 1.5 us                  dB     <0.001  <0.001  <0.001   <0.001   <0.001  at most 0.5
CMFB common-mode error 1 us after PD  mV     2.79    3.11    6.73     2.42     2.16    at most 20
Inductance against C/Gm^2 at 5 MHz    %      3.51    3.30    3.25     3.84     4.03    at most 5
Inductor Q at 18 MHz, code 3                 46.5    56.8    17.2     75.2     -29.2
====================================  =====  ======  ======  =======  =======  ======  ============

Over ten mismatch samples at each corner the response stays inside its rows,
as the following table shows (extracted, the same runs).

========  ==============  ==============  ==============
Corner    f3db, MHz       Ripple, dB      Atten40, dB
========  ==============  ==============  ==============
tt        23.62 to 24.02  0.209 to 0.281  25.92 to 27.33
ss_hot    22.29 to 24.31  0.144 to 0.358  23.12 to 28.53
ss_cold   23.22 to 25.14  0.428 to 0.565  25.33 to 28.32
ff_cold   24.45 to 24.89  0.176 to 0.205  28.45 to 30.81
ff_hot    23.06 to 23.47  0.291 to 0.372  22.80 to 23.70
========  ==============  ==============  ==============

The -3 dB frequency at the middle code at tt (function_tt) is 23.72 MHz, the
supply current at 3.3 V and 27 C is 3.51 mA at tt, and the power-down
current at ff_hot is 0.126 uA (extracted, the same commit). The inductor's
Q is negative at ff_hot, where the local loops lag most, and stays open.

The local loops do not include the drawn inductor, so their phase margins
are schematic figures, from the gm_loop bench at commits b75b001 (tt) and
4b56b29 (the other corners) and the cmfb_loop bench at commit 8ad6cab.

=========================  =====  ======  ======  =======  =======  ======  ===========
Row                        Unit   tt      ss_hot  ss_cold  ff_cold  ff_hot  Limit
=========================  =====  ======  ======  =======  =======  ======  ===========
Local loop phase margin    deg    66.5    69.5    63.5     65.4     73.7    at least 45
CMFB phase margin          deg    58.2    61.4    60.6     55.2     56.0    at least 45
=========================  =====  ======  ======  =======  =======  ======  ===========

5. Noise
========

The worst corner for noise is ss_hot. ``make noise-split CORNER=ss_hot``
integrates each device's noise from 1 to 20 MHz, refers it to the input
with the 1 MHz gain and groups it by block. The following table gives the
blocks, from the run at commit 8c6b69e (schematic, 182.05 uVrms in all) and
from the run with the drawn inductor's extraction at commit 68b7ffe
(181.17 uVrms in all). Each line but lpf_top's is one of two equal
halves.

=============================  ============  ==========  ==========
Block                          Cell          Schematic   Extracted
=============================  ============  ==========  ==========
xdut.xl2_p.xcell_b             gm_cell       86.6 uV     117.0 uV
xdut.xl2_p.xcell_a             gm_cell       79.7 uV     (with B)
xdut (RS, RL, vcm divider)     lpf_top       59.4 uV     59.4 uV
xdut.xbuf_p                    sf_buf        30.5 uV     30.5 uV
xdut.xl2_p.xcmfb               cmfb_amp      1.2 uV      (with B)
=============================  ============  ==========  ==========

In the extracted run the whole inductor is one block, so its 117.0 uVrms
holds cells A and B and the CMFB. The largest single devices in the
schematic run are the following (uVrms at the input, each one of a pair).

==================================  ============  =====
Device                              Kind          uVrms
==================================  ============  =====
xdut.xrl (RL)                       rppd          41.9
xdut.xl2_p.xcell_a.xcell.xrg        rppd          41.6
xdut.xrs_p (RS)                     rppd          29.8
xdut.xl2_p.xcell_b.xcell.xfn.xm3    sg13_hv_pmos  28.9
xdut.xl2_p.xcell_b.xcell.xfp.xm3    sg13_hv_pmos  28.2
xdut.xl2_p.xcell_b.xcell.xfn.xm2    sg13_hv_pmos  28.1
xdut.xl2_p.xcell_b.xcell.xfp.xm2    sg13_hv_pmos  27.7
xdut.xl2_p.xcell_a.xcell.xfp.xm1    sg13_hv_nmos  27.0
xdut.xbuf_p.xfol                    sg13_hv_nmos  26.5
xdut.xl2_p.xcell_b.xcell.xrg        rppd          24.4
==================================  ============  =====

Cell B's M2 and M3 and cell A's degeneration resistor lead, because cell
B's common-mode output noise reaches both ladder nodes of its half. The
terminations are set by the ladder and cannot be reduced.

6. Crossings
============

The crossings of the ranges were run by ``make crossings`` at commit
a8562a1, before the inductor was drawn, on schematic netlists with the
estimated wire loads. They pair fast MOS with 125 C and 3.0 V, slow MOS with
low rppd and cmim (bcs) and fast MOS with high ones (wcs) at both ends of
the temperature range, and input common modes of 1.5 and 1.8 V at the five
corners. Each crossing picks its own trim code at 27 C. The results are
listed in the following table.

=============  ====  ======  ======  =======  =====  ======  =====  =====  =====  ======  ======
Crossing       Code  f3db    Ripple  Atten40  Gain   HD3     Noise  gm PM  CM PM  L err   Q
                     MHz     dB      dB       dB     dBc     uVrms  deg    deg    %       18 MHz
=============  ====  ======  ======  =======  =====  ======  =====  =====  =====  ======  ======
ff_hot_3v0     6     23.08   0.383   22.65    -7.58  -63.3   171.5  74.2   56.5   3.29    -23
ss_cold_bcs    6     24.20   0.141   27.09    -7.56  -76.4   123.6  67.0   57.0   3.08    -770
ss_hot_bcs     6     23.14   0.397   22.74    -7.69  -69.5   172.3  73.0   58.0   3.15    -23
ff_cold_wcs    0     25.44   0.459   27.53    -7.41  -82.6   133.3  62.6   59.0   2.52    17
ff_hot_wcs     0     23.53   0.149   24.99    -7.55  -65.5   184.5  74.7   59.6   2.98    212
tt_cm1v5       3     23.74   0.219   26.37    -7.58  -77.8   148.9  66.3   58.2   2.76    56
tt_cm1v8       3     23.81   0.208   26.50    -7.48  -77.5   148.7  66.7   58.2   2.76    59
ss_hot_cm1v5   0     24.15   0.180   27.65    -7.75  -73.2   182.0  69.2   61.4   2.60    61
ss_hot_cm1v8   0     24.15   0.175   27.54    -7.60  -72.9   181.9  69.7   61.4   2.62    62
ss_cold_cm1v5  0     25.12   0.425   28.71    -7.59  -85.2   133.9  63.2   60.6   2.57    19
ss_cold_cm1v8  0     25.14   0.417   28.88    -7.49  -83.3   134.0  63.7   60.6   2.55    19
ff_cold_cm1v5  6     24.60   0.181   29.13    -7.48  -78.1   122.1  65.2   55.2   3.02    125
ff_cold_cm1v8  6     24.67   0.182   29.37    -7.40  -77.9   122.0  65.6   55.2   3.02    139
ff_hot_cm1v5   6     23.13   0.346   22.95    -7.62  -63.5   170.9  73.6   56.0   3.19    -27
ff_hot_cm1v8   6     23.25   0.359   23.07    -7.51  -63.9   170.1  73.8   56.0   3.26    -26
=============  ====  ======  ======  =======  =====  ======  =====  =====  =====  ======  ======

Every row of the specification is met at every crossing, with Q at code 3
given for reference. The CMFB common-mode error 1 us after enable is 1.6 to
13.6 mV at twelve crossings, the worst being the power-on start at
ss_cold_bcs. At ff_hot_wcs, ff_hot_cm1v5 and ff_hot_cm1v8 the start from VSS
of that run found no solution at its first time point. After the start
bench was mended (commit 55df08b) ``signoff sim
crossings/ladder.crossings.toml cmfb_start`` gave 5.78, 0.83 and 3.29 mV
there, with the drawn inductor's extraction. A lone gm_cell's Gm moves 0.2%
between 1.5 and 1.8 V of input common mode at tt, against 1.1% before the
output sinks took a fixed cascode bias.

7. Blocks
=========

The block figures below were made by ``signoff sim signoff/ladder.toml
BLOCK --corner CORNER``, one block and corner per run, at commit a8562a1, on
schematic netlists. The gm_cell figures are those of a lone cell with its
inputs driven through 1 kohm and its outputs held at 1.65 V, and its local
loop is measured by the gm_loop bench.

====================================  =======  ======  ======  =======  =======  ======
Figure                                Unit     tt      ss_hot  ss_cold  ff_cold  ff_hot
====================================  =======  ======  ======  =======  =======  ======
gm_cell Gm at 1 MHz                   uS       500.9   434.9   464.6    567.1    522.7
gm_cell output resistance             kohm     3714    2999    4601     3840     2522
gm_cell output capacitance            fF       34.1    35.5    34.6     33.2     34.1
gm_cell input capacitance             fF       51.7    53.1    48.8     51.0     56.4
gm_cell output noise at 5 MHz         pA/rtHz  7.17    7.67    6.16     6.75     8.31
gm_cell input noise at 5 MHz          nV/rtHz  11.6    14.5    10.7     9.57     13.1
gm_cell HD3, 150 mVpp at 5 MHz        dBc      -58.7   -54.5   -62.9    -58.3    -47.3
gm_cell supply current                mA       0.558   0.557   0.536    0.561    0.581
gm_cell local loop unity gain         MHz      368     295     389      425      308
gm_cell local loop phase margin       deg      66.5    69.5    63.5     65.4     73.7
bias_gen supply current               uA       283     282     274      285      292
bias_gen vbp settling to 1%           ns       1380    2432    2905     1194     1158
bias_gen other lines settling to 1%   ns       112     149     134      96       109
sf_buf gain at 1 MHz                  dB       -1.49   -1.64   -1.51    -1.39    -1.51
sf_buf bandwidth with 2 pF            MHz      342     275     384      403      287
sf_buf input capacitance              fF       48.8    49.6    48.7     48.3     49.2
trim_cap CL at code 3                 pF       6.96    7.65    7.65     6.27     6.27
====================================  =======  ======  ======  =======  =======  ======

A lone gm_cell meets the architecture's targets for Gm at tt, output
resistance, output capacitance and loop phase margin, but its HD3 misses
-60 dBc at every corner except ss_cold. The filter's HD3 stays far inside
its row, because the ladder nodes swing only about 40 mV peak per side. The
X-source bias line vbp is slow to settle, because of its rppd degeneration
and line filter, but the wake and start rows are met at every corner.

8. Layout
=========

One floating inductor is drawn by layout/fl_ind.tcl from the kit's device
generators and occupies 123,660 um2. It is DRC clean in the kit's deck and
matches its schematic in LVS (``signoff run signoff/fl_ind.toml``). The two
gm_cells sit side by side with mirrored followers, interleaved tails, X
sources and sinks, and the degeneration resistor and lead on the centre
line. Pair C is one cmim array in four cross-coupled quarters around the
fixed plates, with the CMFB and the holds beside it. The layout is shown in
the following figure.

.. image:: fl_ind_layout.png

The extraction gives the wiring below, against the schematic's estimates.
The wiring of pair C is in the drawn capacitor's cpar (0.21 pF in all).

=========================  =========  ========
Net                        Extracted  Estimate
=========================  =========  ========
cp, cn (wiring only)       57 fF      25 fF
x (M1 drain, M2/M3 gates)  34 fF      3 fF
s (source of M1)           48 fF      5 fF
vcg                        85 fF      5 fF
vsc                        53 fF      5 fF
gm_cell outputs            18 fF      10 fF
a, b                       48, 38 fF  30 fF
=========================  =========  ========

9. Open rows
============

The model row waits for the model. The items below are open and stand in
the pending list with their figures.

* The inductor's Q at 18 MHz is negative at ff_hot and at three crossings,
  after three leads were tried.
* The wiring of pair C is 57 fF per node against the 50 fF that the layout
  plan allows.
* gm_cell's schematic wire loads are below the extraction on its inner
  nets, which the lone-cell benches still use.
* The vbp line settles after the tail line.
* A lone gm_cell's HD3 misses the architecture's -60 dBc at four corners.
* bias_gen's vdd/2 divider still draws 3.3 uA and feeds nothing.
* signoff's results table labels the response rows schematic although they
  run the extracted inductor.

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

One floating inductor is drawn (section 10), and every filter bench runs its
extraction in both halves of the ladder. Each figure below is marked
extracted (the filter with the extracted inductor and schematic netlists of
the other blocks), schematic (schematic netlists with junction areas and
estimated wire loads) or model (the Python model of section 7, fed by the
block benches at the corner), and names the run that made it.

The model, mismatch, spectra and plot figures come from one run of ``make
-j2 mismatch spectra plots JOBS=3`` on a clean clone at commit 2583950,
called the records run below, which is of the design before the
transconductance reference (section 3.3). It ran the model bench at every corner, the
block benches' mismatch samples, the hd3 bench at three levels, the
two_tone bench at two levels and the noise and wake benches for the
plots.

2. Pins
=======

The pins of lpf_top are listed in the following table. The output level
is sf_buf's output with its input at 1.65 V over the five corners
(schematic, the records run).

============  =========  ==================  =================================================
Pin           Direction  Level               Description
============  =========  ==================  =================================================
INP, INN      input      1.65 V common mode  from a 100 ohm differential source
OUTP, OUTN    output     0.69 to 0.84 V      into the ADC's 2 pF per side
IBIAS         input      about 1.05 V        20 uA into the pin, biases the followers; sunk to VSS in power-down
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
(M3) copies that current to the output. The X-node sources drop 0.35 V on
rppd and the tails and output sinks 0.25 V, so that the current sources add
little noise, and M2 and M3 carry 80 uA each at tt and 27 C. Every current
of the cell comes from bias_gen's transconductance reference, a beta
multiplier of M2 replicas whose gm is set by rppd, so that M2's gm holds
against rppd over process and temperature and each unit carries 15 to
29 uA over the corners. The sinks' cascodes take a fixed bias of their own.
The local loop crosses unity at 248 to 329 MHz over the corners with at
least 65 degrees of margin. Body effect leaves each follower a gain of
about 0.8, so the degeneration resistor is sized for 500 uS at tt rather
than for 1/R.

3.3 Inductor Q
--------------

A gyrator whose cells lag by a small phase has a negative series
resistance, so the inductor's Q at 18 MHz is set by the phase of each cell.
That phase is the lead of the capacitance across R less two lags. The
source node lags because the loop's gain is finite, by 2 w C_X / (gm1 gm2 R),
and the output lags because M1 takes the share of R's current that charges
the X node, w C_X / gm2. At tt the three are +3.2, -1.5 and -1.2 degrees
(schematic, a lone cell with meters in its branches at commit 79057e2).

With the lead a cmim across R and the currents fixed, the lead followed
rppd x cmim while the lags followed gm of M1 and M2, whose mobility falls
with temperature. The passives then moved 1/Q by 0.05 and temperature by
0.045, against a window of -0.02 to +0.02. The design makes both sides
follow the same devices. With M2's gm held against rppd by the reference,
the output lag goes as C_X x rppd, like a lead of R times a capacitance. The
lead's capacitance is two PMOS in inversion (20u/7.2u each) in series
across R with a 5u x 5u cmim, so that it follows the MOS capacitance at X
over process rather than cmim. M2's cascode bias drops 0.6 V at one
tracking unit so that M2 keeps its saturation at 125 C, where its gm would
otherwise stop rising with its current.

By hand, with the cmim lead and fixed currents, the lead (3.2 degrees a
cell) moves by about +-20% with rppd x cmim (each +-10%), and gm2 at a fixed
current moves as the square root of mobility, by about +-20% from -40 to
125 C, so the lags (2.7 degrees a cell) move by as much. Both cells together
give +-0.022 and +-0.019 in 1/Q, 0.08 from end to end, which the runs below
confirm. With gm2 held against rppd, the output lag follows rppd, and with
a MOS lead the cmim term leaves. What is left is gm1, which the reference
holds only in part because it follows PMOS mobility, and the part of C_X
that is junction and wiring rather than gate oxide. By hand these leave
about +-0.006 each, within the window with room for the trim switches'
loss (about 0.002 at code 7).

The residues on the schematic with the extraction's wire estimates, each a
change of 1/Q between the two ends of its range, are listed in the
following table (a copy of the port bench at the corners of each range,
code 3, commits 79057e2 and ee6864a). The first column is the design before
the reference, the second the design as built.

==========================================  ==========  ==========
Range                                       cmim lead   MOS lead
==========================================  ==========  ==========
Passives, wcs against bcs (rppd and cmim)   0.050       0.008
Temperature, -40 against 125 C              0.045       0.008 to 0.014
MOS, ss against ff (3.3 V, 27 C)            0.006       0.009
==========================================  ==========  ==========

The MOS lead's length is the knob that centres 1/Q on the extraction. Q at
every corner and crossing, at codes 0, 3 and 7, is listed in section 4.

3.4 Common mode
---------------

The CMFB of each floating inductor senses node pair C with two NMOS pairs and
drives the trim part of cell A's output loads. Its vcm-side load is a
0.5 PU diode beside a 1.5 PU copy of the signal side's 2 PU diode, which
gives seven times the gain of a plain diode load. Its reference is the input
common mode, taken at INP and INN through 2 x 100 kohm, so that pair C sits
at the ladder's level at every supply. The CMFB's tail comes from the
transconductance reference, like the cells' currents, so that its balanced
output stays at the level that cell A's trim needs; fed from the pin, it left
pair C 11 mV below its reference at ff_hot. Cell B has no CMFB. Its trim
loads sit at vcmb, the level that balances its outputs, and its residual
common-mode current, within 1.4 uA at the corners and crossings of process
and passives (schematic), flows into the terminations.

3.5 Power-down and wake
-----------------------

PD high pulls every bias line to its rail and closes switches from N1 to N2
and to both nodes of pair C in each floating inductor, so that N2 keeps a DC
level and the CMFB starts near its final level. After PD falls, bias_gen
starts its transconductance reference, with a second start-up pull-up that
acts during the shot, and drives its lines from a faster replica for 0.30
to 0.61 us. The shot's delay capacitor is charged by a copy of the
reference's current, so at power-on the shot ends only after the reference
has run, whatever the supply ramp. gm_cell's load lines (vbp, vbpc, vcmb) settle ahead of its tail
line (vbnc), and every line within 0.23 us, at the five corners and the
crossings (bias_gen bench, schematic). The holds open
only once a replica of one tail unit outruns 0.8 of an X-source unit, that
is once the tails can carry M2's share, and they behave the same way at
power-on, when the supply ramps up with PD low. The output tone is within
0.001 dB of its settled amplitude 1.5 us after PD falls. The wake transient
at tt, with the 5 MHz tone of the wake bench, is shown in the following
figure (extracted, the records run).

.. image:: wake_transient.png

4. Characteristics
==================

The figures below are extracted: every filter bench ran the drawn
inductor's extraction in both halves, with schematic netlists of the other
blocks. They come from the CI run of commit 893c6ae on a clean clone
(``signoff run`` on both configurations, section 11.3), which ended
SIGNOFF PASS on both. Each
response figure is at the trim code that the 27 C search picked for that
process.

====================================  =====  ======  ======  =======  =======  ======  ============
Row                                   Unit   tt      ss_hot  ss_cold  ff_cold  ff_hot  Limit
====================================  =====  ======  ======  =======  =======  ======  ============
Trim code                                    3       1       1        6        6
-3 dB frequency                       MHz    24.27   22.98   23.85    24.82    23.78   21.6 to 26.4
Passband ripple to 18 MHz             dB     0.147   0.195   0.152    0.187    0.144   at most 0.6
Attenuation at 40 MHz                 dB     26.89   23.07   25.04    30.05    25.69   at least 17
Gain at 1 MHz                         dB     -7.52   -7.66   -7.53    -7.44    -7.55   at least -10
HD3, 5 MHz, 300 mVpp                  dBc    -80.5   -80.1   -75.7    -80.8    -76.2   at most -40
Input-referred noise, 1 to 20 MHz     uVrms  150.6   192.1   138.7    123.2    170.5   at most 200
Wake error at 1.5 us                  dB     <0.001  <0.001  <0.001   <0.001   <0.001  at most 0.5
CMFB common-mode error 1 us after PD  mV     2.36    2.17    3.47     2.79     2.90    at most 20
Inductance against C/Gm^2 at 5 MHz    %      3.44    3.20    3.20     3.77     3.78    at most 5
Inductor 1/Q at 18 MHz, code 0               -0.0008 -0.0149 -0.0056  0.0081   -0.0050 -0.02 to 0.02
Inductor 1/Q at 18 MHz, code 3               0.0002  -0.0132 -0.0048  0.0087   -0.0041 -0.02 to 0.02
Inductor 1/Q at 18 MHz, code 7               0.0007  -0.0121 -0.0044  0.0090   -0.0035 -0.02 to 0.02
Model -3 dB frequency error           %      1.45    1.19    1.37     1.45     1.27    at most 3
====================================  =====  ======  ======  =======  =======  ======  ============

The inductance and 1/Q rows are those of signoff/fl_ind.toml; the ladder
configuration's port bench gives the same inductance within 0.02%. 1/Q
moves by less than 0.003 from code 0 to code 7 and in one direction, so
codes 0 and 7 bound the searched codes (1 at the slow and 6 at the fast
process). The smallest magnitude of Q is 67, at ss_hot and code 0. The
model row compares the model with the transistors (model against
extracted), the larger error of the searched code and code 7 (section 7.3).

Over ten mismatch samples at tt the response stays inside its rows: -3 dB
frequency 24.15 to 24.40 MHz, ripple 0.142 to 0.170 dB and attenuation at
40 MHz 26.33 to 27.81 dB (extracted, the same run). The mismatch at ss_cold
over forty samples and the inductor's Q over ten samples at tt are in
section 8. The other corners' mismatch runs belong to the design before
the transconductance reference and were not run again.

The response at the searched code at every corner is shown in the
following figure. The solid lines are the transistors (extracted), from
the model bench's runs of the whole filter, and the dashed lines are the
model with the parameters of the same corner (the records run, which is
of the design before the transconductance reference; it was not made
again).

.. image:: response_corners.png

The -3 dB frequency at the middle code at tt (function_tt) is 24.28 MHz
with a gain of -7.52 dB at 1 MHz (function_gain_tt), the supply current at
3.3 V and 27 C is 3.57 mA at tt and 3.25 to 3.98 mA over the processes, and
the power-down current at ff_hot is 0.138 uA (extracted, the same run).

The local loops do not include the drawn inductor, so their phase margins
are schematic figures, from the same run.

=========================  =====  ======  ======  =======  =======  ======  ===========
Row                        Unit   tt      ss_hot  ss_cold  ff_cold  ff_hot  Limit
=========================  =====  ======  ======  =======  =======  ======  ===========
Local loop phase margin    deg    65.7    67.1    65.9     64.4     67.6    at least 45
CMFB phase margin          deg    58.2    61.5    61.4     54.9     55.0    at least 45
=========================  =====  ======  ======  =======  =======  ======  ===========

5. Noise
========

The worst corner for noise is ss_hot. ``make noise-split CORNER=ss_hot``
integrates each device's noise from 1 to 20 MHz, refers it to the input
with the 1 MHz gain and groups it by block. The following table gives the
blocks, from the schematic run at commit 056c5ec (192.02 uVrms in all),
from the run with the drawn inductor's extraction at commit 79aff8a
(192.11 uVrms in all), and from the schematic run of the design before the
transconductance reference (182.05 uVrms, commit 8c6b69e). Each line but
lpf_top's is one of two equal halves.

=============================  ============  ==========  ==========  ==========
Block                          Cell          Schematic   Extracted   Before
=============================  ============  ==========  ==========  ==========
xdut.xl2_p.xcell_b             gm_cell       91.7 uV     125.3 uV    86.6 uV
xdut.xl2_p.xcell_a             gm_cell       85.3 uV     (with B)    79.7 uV
xdut (RS, RL)                  lpf_top       60.0 uV     60.2 uV     59.4 uV
xdut.xbuf_p                    sf_buf        30.5 uV     30.5 uV     30.5 uV
xdut.xl2_p.xcmfb               cmfb_amp      2.0 uV      (with B)    1.2 uV
=============================  ============  ==========  ==========  ==========

In the extracted run the whole inductor is one block, so its 125.3 uVrms
holds cells A and B and the CMFB. The largest single devices in the
schematic run are the following (uVrms at the input, each one of a pair).

==================================  ============  =====
Device                              Kind          uVrms
==================================  ============  =====
xdut.xl2_p.xcell_a.xcell.xrg        rppd          44.0
xdut.xrl (RL)                       rppd          42.4
xdut.xrs_p (RS)                     rppd          30.0
xdut.xl2_p.xcell_b.xcell.xfn.xm3    sg13_hv_pmos  29.5
xdut.xl2_p.xcell_b.xcell.xfp.xm3    sg13_hv_pmos  29.2
xdut.xl2_p.xcell_b.xcell.xfp.xm2    sg13_hv_pmos  28.9
xdut.xl2_p.xcell_b.xcell.xfn.xm2    sg13_hv_pmos  28.8
xdut.xl2_p.xcell_a.xcell.xfp.xm1    sg13_hv_nmos  28.2
xdut.xl2_p.xcell_b.xcell.xrg        rppd          28.0
xdut.xbuf_p.xfol                    sg13_hv_nmos  26.5
==================================  ============  =====

Against the design before the reference, the noise rose by 10 uVrms at
ss_hot. Most of the rise is the X sources' rppd, whose degeneration fell
from 0.45 to 0.35 V for headroom at ff_hot (about 55 uVrms of the total,
from 46), and the degeneration resistors of both cells (cell A's from
41.4 to 44.0 uVrms, cell B's from 24.0 to 28.0). Cell B's M2 and M3 lead the transistors, because
cell B's common-mode output noise reaches both ladder nodes of its half.
The terminations are set by the ladder and cannot be reduced.

The model (section 7) gives each source's share through its own transfer
functions, from the gm_cell bench's output noise (split into the share
that Gm times the input noise accounts for and the common rest), sf_buf's
input noise and the thermal noise of RS, the source and RL. Its shares
are listed below (model, the records run, both halves together), beside
the transistors' totals of that run (extracted). Both belong to the design
before the transconductance reference and were not made again; the
transistors now give the totals of section 4.

=================  =====  ======  =======  =======  ======
Source, uVrms      tt     ss_hot  ss_cold  ff_cold  ff_hot
=================  =====  ======  =======  =======  ======
Cells A            92.9   114.4   81.2     75.7     110.7
Cells B            107.4  127.4   98.5     90.7     119.7
Followers          41.0   50.0    33.6     35.4     52.9
RS and source      34.8   42.5    31.8     29.1     39.5
RL                 34.1   41.9    30.8     28.1     39.3
Model total        155.7  188.1   139.2    129.9    180.2
Transistors        147.8  181.2   133.2    121.2    169.4
=================  =====  ======  =======  =======  ======

The model lies 4 to 7% above the transistors. At ss_hot its cells (114.4
and 127.4 uVrms) and terminations agree with the split above taken over
both halves (112.7, 122.5, 42.1 and 41.9 uVrms), but its followers give
50.0 uVrms against 43.1. The sf_buf bench takes its bias from a bias_gen
of its own (Design failures and their fixes, section 25), so its follower
carries the noise of its bias line, which the filter's two followers share
in common mode, where it does not reach OUTP - OUTN. That reading of the
difference was not checked by a run. The
input-referred density at tt and ss_hot is shown in the following figure
(extracted, from the noise runs of the records run; the model dashed). The
model has no flicker noise, so it stays flat below 2.5 MHz, where the
transistors rise.

.. image:: noise_density.png

6. Distortion
=============

The records runs of this section (``make hd3-levels``, ``make two-tone``
and ``make spectra``) belong to the design before the transconductance
reference and were not made again. At 300 mVpp the filter now gives
-75.7 to -80.8 dBc at the five corners (section 4).

6.1 HD3 against level
---------------------

The hd3 row holds at 300 mVpp with 23.7 dB or more to spare (section 4).
HD3 of a third-order term rises 12 dB for each doubling of the tone, so the
hd3 bench was also run at 600 and 1200 mVpp, beside the model's HD3 at the
same levels (extracted and model, the records run). The rise is the step
from the level above.

========  ====  =========  =====  ======  =====
Corner    mVpp  Extracted  Rise   Model   Rise
========  ====  =========  =====  ======  =====
tt        300   -77.52            -76.41
tt        600   -64.12     13.41  -64.37  12.04
tt        1200  -41.41     22.71  -52.32  12.04
ss_hot    300   -72.83            -71.72
ss_hot    600   -59.28     13.55  -59.68  12.04
ss_hot    1200  -40.79     18.50  -47.64  12.04
ss_cold   300   -83.52            -82.27
ss_cold   600   -70.54     12.97  -70.23  12.04
ss_cold   1200  -51.13     19.41  -58.19  12.04
ff_cold   300   -77.96            -76.76
ff_cold   600   -64.47     13.50  -64.72  12.04
ff_cold   1200  -37.67     26.79  -52.68  12.04
ff_hot    300   -63.70            -62.64
ff_hot    600   -49.86     13.84  -50.60  12.04
ff_hot    1200  -31.87     17.99  -38.56  12.04
========  ====  =========  =====  ======  =====

From 300 to 600 mVpp the transistors' HD3 rises 13.0 to 13.8 dB, close to
the 12 dB of a third-order term, and the model, built from each block's
cubic coefficient, stays within 1.3 dB of the transistors at both levels.
The figures at 300 mVpp are therefore the circuit's and not the
simulator's floor. At 1200 mVpp the rise is 18 to 27 dB, because terms of
higher order take over as the transconductors leave their linear range,
which a cubic model does not follow. At that level HD3 would exceed -40
dBc at ff_cold and ff_hot; the hd3 row is set at 300 mVpp.

6.2 Two tones
-------------

The two_tone bench drives two equal tones at 4.5 and 5.5 MHz, 300 mVpp
differential together, through the 100 ohm source, and takes IM3 at 3.5
and 6.5 MHz and HD3 at 13.5 and 16.5 MHz from two whole periods of 0.5 MHz
after 2 us of settling, each in dBc of the nearer tone. It ran at 300 and
600 mVpp (extracted, the records run), beside the model (the records run).

========  ====  =======  =======  ========  ========  =====  =========  =========
Corner    mVpp  IM3 3.5  IM3 6.5  HD3 13.5  HD3 16.5  Rise   Model 3.5  Model 6.5
========  ====  =======  =======  ========  ========  =====  =========  =========
tt        300   -93.96   -89.83   -91.38    -87.56           -93.81     -88.20
tt        600   -81.12   -76.74   -77.63    -73.88    13.09  -81.76     -76.16
ss_hot    300   -88.52   -84.68   -86.58    -82.94           -88.96     -83.41
ss_hot    600   -75.41   -71.43   -72.68    -69.09    13.25  -76.92     -71.36
ss_cold   300   -98.17   -95.23   -97.33    -93.67           -98.75     -93.56
ss_cold   600   -85.82   -82.60   -84.12    -80.49    12.63  -86.71     -81.52
ff_cold   300   -94.70   -90.22   -91.78    -88.03           -94.13     -88.49
ff_cold   600   -81.79   -77.06   -77.92    -74.22    13.16  -82.09     -76.44
ff_hot    300   -79.73   -75.79   -77.59    -73.60           -80.72     -74.91
ff_hot    600   -65.74   -62.12   -63.37    -59.35    13.67  -68.68     -62.87
========  ====  =======  =======  ========  ========  =====  =========  =========

The rise is that of the larger IM3 product; the model's is 12.04 dB at
every corner. The upper product, at 6.5 MHz, is 3 to 5 dB above the lower
one in the transistors and 5 to 6 dB in the model. The model lies within
1.8 dB of the transistors at 300 mVpp and within 3.0 dB at 600 mVpp. The
worst IM3 at 300 mVpp is -75.8 dBc at ff_hot, where a lone gm_cell's HD3
is also worst (section 9).
The spectrum at tt is shown in the following figure (extracted, with the
model's lines as dots).

.. image:: two_tone_spectrum.png

7. Model
========

The model's row, model_f3db, runs in CI and gives 1.19 to 1.45% at the
five corners (section 4). The records runs of sections 7.2 to 7.4
(``make model-runs`` and ``make mismatch``) belong to the design before
the transconductance reference and were not made again.

7.1 Structure
-------------

``bilateral_ladder/model.py`` is a nodal model of the doubly terminated
ladder, both halves with their nodes N1, N2 and pair C, solved at each
frequency. Each gm_cell is a transconductance G0 (1 + s tz)/(1 + s tp)
with an output conductance and input and output capacitance; tz and tp
carry the local loop's residual phase and are fitted, with G0, to the
gm_cell bench's Gm from 1 to 60 MHz. Each trim bank has the capacitance of
every code and, per bit, the time constant of its units with their
switches, from the units' Q at 18 MHz, and C2 has its shunts to both ends.
The follower has its gain, its pole and its input capacitance. The nodes
carry the wiring of the drawn inductor's extraction, lpf_top's estimated
wire loads, the CMFB's input capacitance on pair C and the end
capacitance of RS and RL. Third-order terms come from the cubic
coefficient of each gm_cell and follower, taken from their benches' HD3
with its sign, and noise from each block's noise densities through the
model's transfer functions (section 5).

The model bench (``signoff sim signoff/ladder.toml model --corner
CORNER``) runs the gm_cell, trim_cap, sf_buf and ladder_loads benches at
the corner through the same header and netlist as the filter, builds the
model's parameters from their figures and the extraction's wiring, and
runs the whole filter's trim search and AC at the code found and at code
7. Its row model_f3db is the larger of the two errors of the model's
-3 dB frequency against the transistors'. ``make model-runs`` keeps each
corner's parameters in build/model.

7.2 Parameters
--------------

The parameters at the searched code are listed below (schematic block
benches, with the extracted wiring; the records run). The phase is that
of the fitted Gm at 18 MHz, a lead when positive.

=================================  ======  ======  ======  =======  =======  ======
Parameter                          Unit    tt      ss_hot  ss_cold  ff_cold  ff_hot
=================================  ======  ======  ======  =======  =======  ======
Trim code                                  3       0       0        6        6
Gm                                 uS      500.9   434.9   464.6    567.1    522.7
Gm phase at 18 MHz                 deg     0.66    0.73    1.60     0.36     -1.14
Output resistance                  kohm    3714    2999    4601     3840     2522
Input capacitance                  fF      51.7    53.1    48.8     51.0     56.4
Output capacitance                 fF      34.1    35.5    34.6     33.2     34.1
Gm cubic coefficient               1/V2    -0.83   -1.34   -0.51    -0.86    -3.08
Follower gain                              0.838   0.823   0.837    0.847    0.836
Follower pole                      MHz     364     290     404      433      309
C1 at the code                     pF      3.515   2.989   2.987    3.881    3.883
C2 at the code                     pF      1.390   1.192   1.192    1.527    1.528
C3 at the code                     pF      3.365   2.824   2.822    3.746    3.748
CL at the code (each node of C)    pF      6.751   5.771   5.767    7.427    7.432
Worst unit time constant, ground   ps      50.7    86.0    48.8     32.9     55.1
Worst unit time constant, C2       ps      31.9    98.9    68.3     14.8     26.9
RS                                 kohm    1.949   2.184   2.123    1.740    1.790
RL                                 kohm    4.000   4.482   4.357    3.571    3.673
=================================  ======  ======  ======  =======  =======  ======

The wiring is the same at every corner: 64.3 fF on N1 (with lpf_top's
20 fF estimate), 54.3 fF on N2, 3.8 fF from N1 to N2, and 159 to 165 fF on
each node of pair C, of which 96.3 fF is wiring and the rest the CMFB's
input. At ff_hot the fitted pole and zero both lie in the right half plane
(a lag of 1.14 degrees at 18 MHz is fitted that way); the model is used in
the frequency domain only, where that fit holds.

7.3 Against the transistors
---------------------------

The model's -3 dB frequency against the transistors' is listed below
(model and extracted, the records run), at the searched code and at code
7, where the trim banks and their switches weigh most. The row
model_f3db allows 3%.

========  ====  ===========  ======  =====  ===========  ======  =====
Corner    Code  Transistors  Model   Error  Code 7       Model   Error
                MHz          MHz     %      MHz          MHz     %
========  ====  ===========  ======  =====  ===========  ======  =====
tt        3     23.721       23.628  0.39   18.392       18.325  0.37
ss_hot    0     24.152       23.890  1.09   14.546       14.446  0.69
ss_cold   0     25.043       24.978  0.26   15.322       15.296  0.17
ff_cold   6     24.557       24.492  0.27   23.175       23.118  0.25
ff_hot    6     23.179       23.178  0.00   21.850       21.839  0.05
========  ====  ===========  ======  =====  ===========  ======  =====

The worst error is 1.09%, at ss_hot, where the model is low. The model's
other figures at the searched code lie beside the transistors' of section
4 (extracted, commit 68b7ffe): ripple 0.281, 0.283, 0.457, 0.198 and 0.379
dB against 0.250, 0.185, 0.453, 0.191 and 0.324 dB, attenuation at 40 MHz
26.52, 27.26, 28.84, 29.16 and 23.25 dB against 26.43, 27.70, 27.99, 29.20
and 23.09 dB, and gain at 1 MHz -7.56, -7.71, -7.56, -7.48 and -7.60 dB
against -7.52, -7.66, -7.53, -7.44 and -7.56 dB, from tt to ff_hot.

The planted fault c2_units_to_vss returns C2's trim units to VSS instead of
N2 (tests/faults/c2_units_to_vss.patch). The block benches cannot see it,
so the model keeps the intended response while the transistors' corner
moves, and model_f3db must fail at every corner. On a copy with the patch
applied, the model bench at commit 2583950 gave 9.70, 10.02, 9.28, 9.70
and 9.81% from tt to ff_hot (model against extracted), the trim search
then picking codes 4, 1, 1, 7 and 7.

7.4 Mismatch
------------

``make mismatch`` runs the four block benches at tt once without mismatch
and over 40 of signoff's mismatch samples each, turns every sample into a
parameter set, and takes each block's mean and covariance of the relative
deviations. It then draws 1000 dies (seed 1), each instance of each block
with deviations of its own, around the model bench's parameters at tt, and
computes the response of each die. The ac bench's own ten mismatch samples
run beside them (extracted). The relative spread of one instance is listed
below (schematic block benches, the records run).

===========================  ======  ===========================  ======
Parameter                    Sigma   Parameter                    Sigma
===========================  ======  ===========================  ======
Gm                           0.98%   Gm lead zero                 4.33%
Input capacitance            0.69%   Gm residual pole             4.70%
Output capacitance           0.22%   Output conductance           6.68%
C1 at code 3                 0.019%  Follower gain                0.071%
C2 at code 3                 0.028%  Follower pole                0.92%
C3 at code 3                 0.024%  Ground unit time constant    0.72%
CL at code 3                 0.013%  Floating unit time constant  1.47%
RS                           0.16%   RL                           0.23%
===========================  ======  ===========================  ======

Every gm_cell sample has a bias_gen of its own, so each cell's spread
holds bias mismatch that the filter's cells share; the draw treats it as
the cell's own. The wiring of pair C with the CMFB's input capacitance is
shared by the die and held at nominal: the ladder_loads bench's CMFB input
capacitance moves -12.8% on average, with 6.6% sigma, over the samples,
because its bench does not close the CMFB loop that balances the sensing
pairs in the filter. The response of the dies is listed below (model), with
the ac bench's samples beside it (extracted).

=============  =====  =====  =====  =====  ============  ======  ==============
Figure         Min    Mean   Max    Sigma  Limit         Within  ac samples
=============  =====  =====  =====  =====  ============  ======  ==============
f3db, MHz      23.19  23.59  23.98  0.129  21.6 to 26.4  1000    23.62 to 24.02
Ripple, dB     0.260  0.287  0.331  0.011  at most 0.6   1000    0.209 to 0.281
Atten40, dB    25.42  26.46  27.60  0.357  at least 17   1000    25.92 to 27.33
Gain, dB       -7.60  -7.56  -7.52  0.012  at least -10  1000    -7.61 to -7.42
=============  =====  =====  =====  =====  ============  ======  ==============

All 1000 dies meet the four response rows. The dies' -3 dB frequency
spreads 0.79 MHz from least to most, against 0.40 MHz over the ten ac
samples, so the Gm spread that each cell's own bias_gen adds makes the
model's draw somewhat wider than the transistors'.

8. Crossings and mismatch
=========================

The crossings of the ranges were run by ``make crossings`` at commit
5487246, with the drawn inductor's extraction in the filter and port
benches. They pair fast MOS with 125 C and 3.0 V, slow MOS with low rppd
and cmim (bcs) and fast MOS with high ones (wcs) at both ends of the
temperature range, and input common modes of 1.5 and 1.8 V at the five
corners. Each crossing picks its own trim code at 27 C. The filter benches
at tt_cm1v5 were run again at commit b27bef2, after the trim search's
fallback was mended (Design failures and their fixes, section 33), and the
common-mode start at every crossing at commit 5cbf68c, after the power-on
shot was mended (section 34). The results are listed in the following
table.

=============  ====  ======  ======  =======  =====  ======  =====  =====  =====  =====  =====  ======================
Crossing       Code  f3db    Ripple  Atten40  Gain   HD3     Noise  gm PM  CM PM  CM     L err  1/Q at 18 MHz
                     MHz     dB      dB       dB     dBc     uVrms  deg    deg    mV     %      codes 0, 3 and 7
=============  ====  ======  ======  =======  =====  ======  =====  =====  =====  =====  =====  ======================
ff_hot_3v0     6      23.69   0.172    25.17  -7.58   -76.1  170.9   68.2   55.7   7.48   3.87  -0.0118  -0.0106  -0.0098
ss_cold_bcs    6      24.58   0.179    27.66  -7.55   -78.7  125.2   66.2   56.7   2.02   3.84  -0.0095  -0.0088  -0.0084
ss_hot_bcs     6      23.70   0.210    24.92  -7.69   -82.7  172.8   67.5   56.9  16.02   3.85  -0.0183  -0.0170  -0.0161
ff_cold_wcs    1      24.03   0.186    26.51  -7.41   -78.3  136.3   64.0   59.8  15.31   3.14  +0.0165  +0.0172  +0.0175
ff_hot_wcs     1      23.09   0.142    23.85  -7.52   -76.3  188.6   66.6   59.9   1.47   3.17  +0.0026  +0.0039  +0.0048
tt_cm1v5       3      24.23   0.146    26.80  -7.57   -80.9  150.7   65.5   58.2   3.71   3.44  -0.0005  +0.0004  +0.0009
tt_cm1v8       3      24.31   0.147    26.97  -7.48   -80.3  150.4   65.8   58.2   1.19   3.44  -0.0011  -0.0002  +0.0004
ss_hot_cm1v5   1      23.03   0.195    23.20  -7.75   -82.2  191.9   66.8   61.5   4.73   3.22  -0.0152  -0.0136  -0.0125
ss_hot_cm1v8   1      23.00   0.196    23.08  -7.60   -79.7  191.9   67.2   61.5   0.49   3.21  -0.0152  -0.0135  -0.0123
ss_cold_cm1v5  1      23.82   0.148    24.98  -7.58   -76.0  138.9   65.7   61.4   5.78   3.21  -0.0053  -0.0045  -0.0041
ss_cold_cm1v8  1      23.87   0.152    25.08  -7.49   -75.7  138.7   66.0   61.4   1.60   3.20  -0.0060  -0.0052  -0.0047
ff_cold_cm1v5  6      24.77   0.186    29.86  -7.48   -80.9  123.3   64.3   54.9   3.14   3.78  +0.0084  +0.0089  +0.0092
ff_cold_cm1v8  6      24.86   0.188    30.18  -7.40   -80.7  123.1   64.6   54.9   1.73   3.77  +0.0078  +0.0084  +0.0087
ff_hot_cm1v5   6      23.76   0.144    25.70  -7.61   -76.1  170.5   67.4   55.0   4.83   3.79  -0.0051  -0.0042  -0.0036
ff_hot_cm1v8   6      23.82   0.146    25.76  -7.50   -76.3  170.2   67.7   55.0   1.61   3.81  -0.0054  -0.0043  -0.0036
=============  ====  ======  ======  =======  =====  ======  =====  =====  =====  =====  =====  ======================

Every row is met at every crossing. The inductor's 1/Q lies within -0.0183
(ss_hot_bcs, code 0) and +0.0175 (ff_cold_wcs, code 7), so |Q| is at least
54. The ends are the crossings of process against passives, where the
lead's cmim remainder and rppd and the loop's MOS capacitance move apart.

Over forty mismatch samples at ss_cold (``make ripple-mismatch``, commit
79aff8a, extracted) the ripple lies within 0.126 and 0.284 dB, the -3 dB
frequency within 23.54 and 24.04 MHz and the attenuation at 40 MHz within
24.12 and 26.00 dB. Before the transconductance reference the ripple at
ss_cold was 0.453 dB, and 0.565 dB at the worst of ten samples. Over ten
mismatch samples at tt (``make q-mismatch``, commit 5487246, extracted,
each sample with its own bias_gen) the inductor's 1/Q lies within -0.0083
and +0.0067 at codes 0, 3 and 7.

9. Blocks
=========

The block figures below were made by ``signoff sim
crossings/ladder.crossings.toml BLOCK --corner CORNER`` at commit 9a2c83e,
on schematic netlists with the wire estimates of the drawn cell. The
gm_cell figures are those of a lone cell with its inputs driven through
1 kohm and its outputs held at 1.65 V, and its local loop is measured by
the gm_loop bench. The sf_buf bench takes its bias from a bias_gen, as in
the filter.

====================================  =======  ======  ======  =======  =======  ======
Figure                                Unit     tt      ss_hot  ss_cold  ff_cold  ff_hot
====================================  =======  ======  ======  =======  =======  ======
gm_cell Gm at 1 MHz                   uS       504.7   443.5   461.7    570.9    544.2
gm_cell output resistance             kohm     4802    4093    5393     4731     3765
gm_cell output capacitance            fF       36.0    37.5    36.5     35.1     36.0
gm_cell input capacitance             fF       50.8    51.5    51.9     49.7     50.1
gm_cell output noise at 5 MHz         pA/rtHz  7.50    8.06    6.19     7.14     9.21
gm_cell input noise at 5 MHz          nV/rtHz  11.8    14.7    10.8     9.73     13.2
gm_cell HD3, 150 mVpp at 5 MHz        dBc      -61.2   -62.1   -56.6    -60.7    -57.5
gm_cell supply current                mA       0.556   0.574   0.412    0.583    0.795
gm_cell local loop unity gain         MHz      329     284     300      377      341
gm_cell local loop phase margin       deg      65.7    67.1    65.9     64.4     67.6
bias_gen supply current               uA       362     371     298      375      468
bias_gen slowest line settling to 1%  ns       173     227     192      142      168
bias_gen load lines ahead of vbnc     ns       36      37      39       37       32
sf_buf gain at 1 MHz                  dB       -1.53   -1.69   -1.55    -1.44    -1.56
sf_buf bandwidth with 2 pF            MHz      363     290     401      431      309
sf_buf input capacitance              fF       49.2    50.0    49.0     48.7     49.7
sf_buf input noise at 5 MHz           nV/rtHz  3.33    4.07    2.73     2.88     4.29
sf_buf output level, 1.65 V in        V        0.761   0.707   0.687    0.825    0.843
sf_buf supply current                 uA       400     395     387      407      414
trim_cap CL at code 3                 pF       6.96    7.65    7.65     6.27     6.27
====================================  =======  ======  ======  =======  =======  ======

A lone gm_cell meets the architecture's targets for Gm at tt, output
resistance, output capacitance and loop phase margin. Its HD3 is -55 dBc
or better at every corner and crossing (-56.2 dBc at ss_cold with 1.5 V of
input common mode, the worst), but it misses the architecture's -60 dBc at
ss_cold and ff_hot. The filter's HD3 stays far inside its row, because the
ladder nodes swing only about 40 mV peak per side. Its currents, and so its
supply current, follow the transconductance reference: 0.41 mA at ss_cold
against 0.80 mA at ff_hot. Its output noise is about twice the
architecture's 4 pA/rtHz for cell B, as before the reference.

10. Layout
==========

One floating inductor is drawn by layout/fl_ind.tcl from the kit's device
generators and occupies 178.2 x 710.7 um (126,614 um2). It is DRC clean in
the kit's deck and matches its schematic in LVS (``signoff run
signoff/fl_ind.toml``). The two gm_cells sit side by side with mirrored
followers, interleaved tails, X sources and sinks, and the degeneration
resistor and lead on the centre line. The lead's two PMOS form a cross-quad
in two rows in one well on lm, with 1 um dummies at the ends, so that each
row is common-centroid and its own mirror image with sp and sn exchanged.
Pair C is one cmim array whose fixed plates form a cross-coupled quad, with
every trim unit in four rows under it and one switch row at the bottom, so
that cp and cn leave straight from the upper plates. Its units are mirrored
left to right (cn left, cp right) rather than cross-coupled, so each bit
matches in height only. The CMFB and the holds sit beside pair C. The
layout is shown in the following figure.

.. image:: fl_ind_layout.png

The extraction gives the wiring below, each net's capacitance to every
other net with the devices' own capacitance taken out, beside the
schematic's estimates (extracted, a flat extraction of the drawing at
commit ad6ea7e, with the lead at 7.2 um; the earlier drawing in brackets,
commit 68b7ffe). Pair C's figure is to VSS alone, as the plan counts it;
to every net it is 35.4 and 35.7 fF. The wiring of pair C is in the drawn
capacitor's cpar (0.21 pF in all).

=========================  =====================  ========
Net                        Extracted              Estimate
=========================  =====================  ========
cp, cn (to VSS)            48.1, 49.5 fF (57)     in cpar
x (M1 drain, M2/M3 gates)  24.2, 24.1 fF          24 fF
s (source of M1)           44.5, 41.8 fF          43 fF
vcg                        82.0 fF                82 fF
vsc                        55.2 fF                55 fF
lm (lead wells)            63.6 fF                64 fF
gm_cell outputs            12.2, 11.9 fF          12 fF
a, b                       37.2, 24.8 fF          30 fF
=========================  =====================  ========

The extracted devices carry less fringe capacitance than the schematic's,
because the sign-off simulates them with the kit's post-layout setting and
Magic extracts less in its place. At X this removes more lag than the
extraction's wiring adds, so the lead's PMOS are 5 um long, where the
schematic alone would centre them near 7 um.

11. Bench cost
==============

CI runs every row of both configurations at the five corners, the ac
bench's ten mismatch samples at tt and the four planted faults, each of
which reruns its row at every corner that the row holds. It must stay
within 6,000 CPU-seconds of user time and 20 minutes on 8 cores, so that it
also lands within the time limit on a machine of two cores.

11.1 Operating points
---------------------

Newton finds no operating point of the whole filter from rest, so every
analysis of the filter begins with 3 us of transient in 2 ns steps, which
costs 17 to 25 s at tt. Each filter bench used to run four of them: the
three codes of the trim search, at 27 C and 3.3 V, and the corner. Now a
settled run first takes 500 ns of transient at code 3, 27 C and 3.3 V and
writes every node voltage, and the bench's own run takes them as nodesets,
from which Newton converges at every code of the search in about 2 s. The
corner keeps its 3 us transient from rest, so each figure at the corner is
the one that the search gave before (Design failures and their fixes,
sections 26 and 27). The other changes are listed below.

* KLU solves every deck without a noise analysis, about 15% faster than
  Sparse 1.3, with the same printed figures in every bench but one
  (section 11.2). The four decks with a noise analysis ask for Sparse
  again.
* The noise bench takes its 1 MHz gain from the noise analysis, whose input
  source now drives both inputs through a mirrored source, instead of from
  an AC run with an operating point of its own.
* The port bench takes 5 and 18 MHz at code 3 from one sweep, and the
  gm_cell and ladder_loads benches take several frequencies from one sweep
  each.
* hd3 settles for 1 us instead of 2 us before its ten cycles, in steps of up
  to 1 ns. wake takes its settled amplitude at 2.32 us instead of 2.82 us,
  in steps of up to 1 ns. idd averages 100 ns after the 3 us operating point
  instead of 1 us after 1 us of transient. sf_buf's tone takes steps of up
  to 0.5 ns, and cmfb_start's three starts and its operating point at the
  corner take steps of up to 2 ns.
* The PD-inverter fault is aimed at function_gain_tt, one run of func at
  tt, rather than at the gain row's five runs of ac (Design failures and
  their fixes, section 28).
* ``make signoff`` gives the filter's configuration three quarters of the
  cores and the drawn inductor's the rest (6 and 2 on 8 cores), instead of
  all of them to each.

The CPU time of one run of each bench at tt is listed below, before the
changes (commit fbd4683) and after them (commit e708be3), with the number
of runs that CI makes. Each pair ran one after the other, one run at a
time, because the machine's speed drifts by up to 40% within an hour (the
ac bench after the changes took 36 s and 51 s an hour apart). ``make
bench-times`` repeats the "after" column on the current tree.

=============  ======  =====  ======  =====  =================================================
Bench          Before  Runs   After   Runs   Where the time goes after the changes
               CPU s   in CI  CPU s   in CI
=============  ======  =====  ======  =====  =================================================
ac             117.5   20     48.5    15     settled run, search, corner operating point, AC
func           36.1    1      27.5    2      corner operating point, AC
hd3            197.3   5      69.7    5      as ac, then 3 us of tone in steps of 1 ns
noise          123.9   5      40.5    5      as ac, then the noise analysis
wake           167.0   5      75.0    5      as ac, powered-down operating point, 2.5 us tone
idd            127.9   5      40.3    5      as ac, then 200 ns of transient
pd             137.7   1      63.5    1      as ac, then 3 us of transient
cmfb_start     210.0   5      102.4   5      as ac, power-on start, two rail starts
model          197.8   10     103.5   10     four block benches beside the filter at two codes
gm_loop        7.6     5      7.4     5      two AC runs of the lone cell
cmfb_loop      14.2    10     12.9    10     two AC runs of the half ladder
port           46.5    5      31.2    5      three operating points of the port circuit
port (fl_ind)  46.3    10     46.1    10     as port, with signoff/fl_ind.toml
gm_cell        32.6    0      22.4    0      run by the model bench
sf_buf         24.4    0      10.2    0      run by the model bench
trim_cap       11.6    0      11.8    0      run by the model bench
ladder_loads   9.9     0      4.3     0      run by the model bench
bias_gen       10.1    0      10.2    0      no row
ctrl           2.3     0      2.3     0      no row
Total in CI    9509           4305
=============  ======  =====  ======  =====  =================================================

Before the changes, ngspice's analysis timer, read after each analysis in a
copy of each deck at tt, put 19 to 25 s on every 3 us operating point of
the filter and about 1 s on each AC sweep of the search. In that run the
four operating points of ac and their sweeps took 98 of its 103 s, hd3
spent another 73 s on its 4 us tone and cmfb_start 53 s on its power-on
start, and the model bench's four block benches take about 78 s (table). After them, the settled run takes about 12 s
and the three codes of the search about 7 s, beside 17 to 25 s for the
corner's own operating point. The total is the sum of each bench's runs in
CI times its CPU time at tt, so it leaves out the other corners' spread,
the layout checks and the tests.

11.2 Figures
------------

The figures that the changed benches print were compared at tt, ss_cold
and ff_hot, before (commit fbd4683) and after (commit 89ff320, which
differs from e708be3 in the trim search's own steps only), as listed in the
following table (extracted). The ac, noise, port, func, pd, gm_loop and
cmfb_loop figures, the trim codes and the model's -3 dB errors are the
same to the printed digits.

==========================  =====  ========  ========  ========  ========  ========  ========
Figure                      Unit   tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
                                   before    after     before    after     before    after
==========================  =====  ========  ========  ========  ========  ========  ========
HD3, 5 MHz, 300 mVpp        dBc    -77.524   -77.487   -83.515   -83.459   -63.698   -63.658
Wake error at 1.5 us        dB     1.24e-5   1.42e-5   9.10e-5   8.96e-5   1.69e-5   1.84e-5
Supply current              mA     3.5073    3.5082    3.4745    3.4755    3.5437    3.5445
CMFB error after enable     mV     2.793     2.792     6.728     6.727     2.160     2.160
Model HD3                   dBc    -76.408   -76.409   -82.270   -82.269   -62.636   -62.639
==========================  =====  ========  ========  ========  ========  ========  ========

The supply current is that of the idd row, at 3.3 V and 27 C with the
corner's process. The model's HD3 moves with the gm_cell bench's coarser
steps, and the CMFB error with cmfb_start's.

Every figure stays within the bounds that the change allowed: 0.1% on the
-3 dB frequency, 0.01 dB on ripple, attenuation and the wake error, 1 dB
on HD3, 0.5% on noise and supply current, and 0.5 degree on the phase
margins. The CI run of section 11.3 gives at all five corners the
response, noise, wake, supply-current, inductance and model figures of
section 4 to their printed digits. HD3 at ff_cold reads -77.9 dBc against
-78.0 dBc there, the CMFB error at ff_cold 2.39 mV against 2.42 mV, and the
CMFB phase margins 0.1 degree below section 4's older figures at tt, ss_hot
and ff_cold, as the cmfb_loop bench already gave at commit fbd4683.

The starts begin where they did. With the search's change alone, before
the shorter record of commit 8b320b7, the wake bench's record at tt
matched the one before byte for byte, so it starts from the same
powered-down operating point, and its shorter record moves the error by
less than 2e-6 dB. cmfb_start's started nodes
begin within 37 to 56 mV of their rails at the five corners (the CI run),
against 40 to 43 mV before at tt, ss_cold and ff_hot, inside the bench's
own check of 100 mV, and its errors at 1 us are those of before within
0.01 mV at those three corners.

The port bench of signoff/fl_ind.toml now gives the inductance error of
the filter's configuration, 3.51% at tt instead of 3.49%: with Sparse 1.3
its drawn CL alone read 3.379 pF in that configuration, and 3.375 pF in the
filter's, where both solvers read 3.375 pF. The difference was not traced
further; the row allows 5%.

11.3 CI
-------

``time bash .ci/run`` on a clean clone of commit 2f96cfc, with an empty
HOME and CI set, passed in 671 s (11 min 11 s) of wall time with 4,028
CPU-seconds of user time on 8 cores, against 31 min 46 s and 12,600
CPU-seconds before the changes. The 225 tests passed, and both
configurations ended SIGNOFF PASS with every row and fault of before:
fl_ind with DRC, LVS, extraction, its two rows and the layout fault, and
the filter with its 18 rows (function_gain_tt is new) and its three
faults, each caught. The clone had no copy of the shared documents beside
it, so signoff's own comparison with the locked limits had nothing to
compare; both limits files were compared with the locked copies by diff
and are the same. hd3, noise, wake, idd and pd are now command benches,
so signoff takes their figures as printed, as it already did for ac,
cmfb_start and model. Because a bench's CPU time drifts by up to 40% on
this machine, the run leaves about a third of the 6,000 CPU-seconds as
margin.

With the transconductance reference and the redrawn inductor, ``time bash
.ci/run`` on a clean clone of commit 893c6ae, with an empty HOME and CI
set, passed in 17 min 11 s of wall time with 5,753 CPU-seconds of user
time on 8 cores. The 226 tests passed, and both configurations ended
SIGNOFF PASS: fl_ind with its lock comparison, DRC, LVS, extraction, its
five rows and the layout fault, and the filter with its 18 rows and three
faults. A paired run of the hd3 bench at tt on the commits before and
after the reference took 80.9 and 81.6 CPU-seconds, so the rise against
4,028 CPU-seconds comes mostly from this machine's speed at the time. The
model and layout faults then aimed at rows of the typical corner
(model_f3db_tt and inductance_tt), one run each in place of five. ``time bash .ci/run`` on a clean clone of
commit d24e8b6 then passed in 14 min 24 s of wall time with 5,152
CPU-seconds of user time on 8 cores, with the same 226 tests and both
configurations at SIGNOFF PASS (19 rows for the filter, six for fl_ind);
the faults took 60 and 75 s against 244 and 131 s.

12. Open rows
=============

Every row of the specification is built, and the pending list holds one
item: signoff's results table labels the response rows and model_f3db
schematic although they run the extracted inductor. The following are
below the plan's targets without being rows, and are not in the pending
list:

* The input-referred noise at ss_hot is 192.1 uVrms (extracted), within
  the 200 uVrms row but above the 181.2 uVrms of the design before the
  reference and the plan's 150 uVrms target. A lone cell's outputs carry
  about twice the plan's 4 pA/rtHz.
* A lone gm_cell's HD3 misses the architecture's -60 dBc at ss_cold and
  ff_hot (-56.6 and -57.5 dBc), though it is -55 dBc or better at every
  corner and crossing.
* The supply current at 3.3 V and 27 C follows the reference: 3.98 mA with
  the fast process, and about 4.1 mA would follow with slow MOS and bcs
  passives, a crossing, against the plan's 4 mA.

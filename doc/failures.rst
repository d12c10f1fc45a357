===============================
Design failures and their fixes
===============================

Each failure met while the first cut was built is kept here with its cause
and its fix. The runs named are hand runs of the block benches at the corner
given, unless a sign-off run is named.

1. Follower gain of the first gm_cell
=====================================

The first gm_cell held each NMOS input in a super source follower, and its Gm
came out at 0.77/R. The input's bulk must stay on VSS in this process, so body
effect leaves the follower a gain of gm/(gm + gmb), about 0.82, before the
loop's own error. R was shortened to 1.52 kohm to reach 500 uS at tt, and Gm
then moved 4.6% from -40 to 125 C against the rppd's 2.8%.

2. Bandwidth of the first gm_cell
=================================

The same cell's local loop crossed unity at 74 MHz, so its Gm lagged about
18 degrees at 24 MHz. Two such cells in a gyrator make an inductor of
negative Q (-4 at 5 MHz, -0.9 at 18 MHz), and the whole filter oscillated in
common mode after power-down release: both ladder halves swung between 0.7
and 2.6 V. A ladder model with one Gm pole showed that the pole must lie
above about 1 GHz, or be cancelled by a lead zero to within 30%, for the
ripple to stay under 0.6 dB.

3. Operating point of the filter
================================

ngspice found no operating point for the whole filter by Newton iteration,
gmin stepping or source stepping, with the slow gm_cell and with the fast one
alike, while a half ladder whose N2 node was held by a bench source converged
and ideal transconductors converged at once. The gyrators' DC loop gain is
the cause. Every operating point is now 3 us of transient from rest (ngspice's
optran with Newton, gmin and source stepping off), which settles to the same
state as 10 us. A failed Newton iteration before the transient spoiled it,
and a supply ramp left bias_gen's filtered lines unsettled, so neither is
used. The port bench needs 2 ns steps in that transient.

4. Slow bias lines
==================

Currents of 20 to 80 uA cannot slew the 7 to 10 pF of gate load on the bias
lines within 0.5 us. A replica with three times the units (six for vbpc)
drives the lines during a one-shot after PD falls, and is then handed back to
the filtered lines.

5. Glitch at the end of fast-settle
===================================

Extra legs placed in parallel on the main bias nodes switched off out of step,
because their gate drives differ, and threw 0.1 to 0.2 V onto the raw nodes
(about 5 mV on the lines). The replica now sits on nodes of its own and is
turned off only after the bypass switches have opened.

6. Replica vbpc low at ss_cold
==============================

A drain switch in the replica's NMOS feed took 0.12 V of headroom from vbpc
at ss_cold. The feed is now switched at its gate, so no switch carries feed
current.

7. vcm step at the end of fast-settle
=====================================

The vcm helper's two end switches opened a few nanoseconds apart and pushed
vcm up by 40 mV. A separate tap switch now opens first, and the idle helper is
clamped to VSS.

8. Possible off state of bias_gen
=================================

A vbp feed cascoded from vbnc, while vbnc was fed from vbp, could hold every
line off. Every feed is now uncascoded and fed forward from the IBIAS diode,
with its width trimmed for the drain-voltage difference.

9. Narrow trim switches
=======================

The floating C2 switches were sized at ss_cold with typical cmim and gave
R_on x C_unit of 0.106 ns at ss_cold and 0.14 ns at ss_hot, because the wcs
corners raise cmim by 10% and the switch is weakest hot. They are sized at
ss_hot with cmim at +10% (150 um per pF of unit), and the grounded switches at
28 um per pF.

10. Trim lines driven through 1 kohm
====================================

In the trim_cap bench, three banks that shared trim lines through 1 kohm
coupled signal from one bank into the next through the switch gates, and the
floating bank showed a negative Q. The lines need the low output resistance
of ctrl's drivers, so every bench that holds trim banks drives them through
ctrl or through 200 ohm.

11. CMFB reference at vdd/2
===========================

bias_gen's vcm is vdd/2, 1.5 V at a 3.0 V supply, while the ladder sits at
the source's 1.65 V. Cell A's outputs and cell B's inputs then sat 150 mV
below the ladder, their Gm differed from a lone cell's, and the inductance
missed C/Gm^2 by 8.6% at ss_hot. The CMFBs now take the input common mode,
from INP and INN through 2 x 100 kohm, and the inductance is within 2.8% at
every corner.

12. Trim search in power-down
=============================

In the wake and cmfb_start benches PD starts high, and the transient
operating point takes a source's level at time zero. The trim search ran on
the powered-down filter and picked code 0. PD is now low for the search and
set high only for the transients.

13. Slow and offset common mode of pair C
=========================================

Started from a rail, pair C was slewed by the 20 uA trim part of cell A and
was still up to 237 mV from vcm 1 us after PD fell. Once settled it sat 35 to
57 mV off, because the CMFB's diode load gave a gain near 1 against cell A's
own few-microampere imbalance. Pair C is now held at N1 in power-down by the
same switch signal as N2, and the CMFB's vcm-side load is a 0.5 PU diode
beside a 1.5 PU copy of the signal side, which raises its gain seven times.
The error 1 us after release is 7 to 15 mV and the CMFB keeps 58 degrees of
phase margin. The powered-down start then needed 2 ns steps in the transient
operating point, as did the open loops of gm_loop and cmfb_loop.


14. Rail starts that began at the settled level
===============================================

The transient operating point ignores .ic, so both rail starts of the first
start-up bench began with pair C at 1.650 V. The bench now writes every
settled node voltage with wrnodev and starts a second run from that file
with uic. A rail node set alone still began 1.6 V from its rail, because
each cap_cmim holds its charge on an inner node behind 55 mohm. The inner
plates and the switched-off units of every bank on a rail node are now
moved with it, and the bench fails when a started node is more than 0.1 V
from its rail at t = 0.

15. Pair C at power-on
======================

With the supply ramped from 0 V in 1 us and PD low, pdb rose with the
supply, so the holds never closed, and pair C was 0.6 V below vcm 1 us
after the supply was up at ss_hot (0.2 V at ff_hot). The tail bias line
was still about 10% low then, so M2 and M3 were off and cell A pulled pair
C down while the CMFB's input pairs were out of range. A hold that followed
vbn through a ratioed inverter did not help either, because it released at
vbn of about 0.8 V while the supply was still near 2 V, too low for the
NMOS hold switches to conduct. The hold now follows a one-unit replica of
the tail against 0.8 units of the X-node source, which keeps pair C and b
at a until the tail could carry M2's share. The error 1 us after the
supply is up fell to 18 mV at ss_hot and 21 mV at ff_hot, where 15 mV is
the settled CMFB error and the rest is the bias lines still creeping
through their filters.

16. Follower noise
==================

sf_buf's 20 kohm rppd in series with the sink gate, with no bypass, gave
98 uVrms of the 217 uVrms input-referred noise at tt. It is removed, since
the vbsf line is already filtered in bias_gen and clamped in power-down.
The follower doubled to 80 um in 5 um fingers lowers its own thermal,
flicker and gate-resistance noise, so sf_buf's share fell from 107 to
34 uVrms at tt. Its input capacitance rose from 28 to 49 fF.

17. Noise of gm_cell's current sources
======================================

With sf_buf's gate resistor gone, gm_cell gave most of the remaining noise.
Its feedback and copy PMOS (M2, M3) were undegenerated, and its tails,
X-node sources and sinks had only 0.1 V of rppd, so each output carried 9 to
12 pA/rtHz against a budget of 4. The X-node sources now drop 0.7 V on rppd,
the tails and sinks 0.25 V, and M2 and M3 carry 80 uA instead of 140 uA.
The sinks' cascodes take a fixed bias of their own. The output noise fell to
7.2 pA/rtHz at tt, and the filter's input-referred noise to 148.8 uVrms at
tt and 182.1 uVrms at ss_hot (noise bench at each corner, schematic), with
Gm at 500.9 uS and the local loop's phase margin between 63 and 74 degrees.
The two cell B instances still give 45% of the noise power at ss_hot
(``make noise-split``).

18. Inductor Q over the corners
===============================

The reworked loop lags by about 2.4 degrees at -40 C and 3.5 degrees at 125 C
at 18 MHz, and the lead across R follows rppd and cmim, which move it the
other way across the process. With the 315 fF lead, Q at 18 MHz was 57 at
tt, 60 at ss_hot, 19 at ss_cold, 131 at ff_cold and -27 at ff_hot (port
bench, schematic). Three leads were tried.

* A fixed lead of 17 by 17 um: -169 at ff_hot and 10 to 25 elsewhere.
* A fixed lead of 18.5 by 18.5 um: 7.4 to 65 at the five corners and 19 to
  111 at three crossings, but the ripple at ss_cold rose to 0.98 dB.
* A lead trimmed with the ladder's code (0.41 pF at code 3): positive at
  each corner's own code, but -143 and -29 at ff_hot with codes 3 and 0,
  and a ripple of 0.61 dB at ff_cold and 0.57 dB at tt.

Every lead that keeps Q positive at ff_hot leaves ss_cold below a Q of 10,
because the spread comes from the loop's own lag over temperature, not from
the lead. The fixed 14.5 by 14.5 um lead stays, and the sign of Q at ff_hot
is listed as open.

19. Mismatch samples without an operating point
===============================================

Two of the ten mismatch samples of the ac bench at tt found no operating
point with the reworked gm_cell: the transient operating point in 10 ns
steps stopped with "timestep too small". In 2 ns steps both converged, and
every bench now uses them.

20. LVS against schematics with wire loads
==========================================

The committed schematics carry estimated wire loads as plain capacitors,
which LVS refuses as ideal elements. ``make layout`` now writes LVS views
into build/lvs with every element named cw... left out, and both
configurations match the layout against those views.

21. Traps of the layout build
=============================

Magic reloaded a .mag left from an earlier build instead of the script's
cells, so every build starts from an empty folder. Tcl's integer division
put vias half a grid off, so every half-size is divided by 2.0. A second
``gds write`` in one Magic session dropped pSD from the rppd bodies, so
Magic writes the GDS once and finish_gds.py cuts the parts with KLayout.
After the channel tracks were reordered, the VSS rail was placed after a
track that was no longer the last one and shorted vbp to VDD. The rails
now follow the last track in the list. Pair C's trim and VSS exits ran into
cell A's mirrored output drops at Metal2 spacing, so the lower row is placed
at the smallest shift that keeps every riser clear of the drops above it.

22. Wiring of pair C
====================

The first drawing put about 180 fF on each node of pair C and a redraw for
the reworked gm_cell 160 fF, from long top-metal buses, wide cells, and the
CMFB and holds between cells A and B. The extracted inductor then missed
C/Gm^2 by 4.0 to 5.5%. Mirrored columns packed close, pair C's nets on the
tracks nearest the devices, the array in four cross-coupled quarters with
wider gaps between cp and cn plates, and thin buses with the CMFB and holds
beside pair C brought the wiring to 57 fF per node (flat extraction), which
is in cpar. The error is 3.2 to 4.0% at the five corners. The layout plan
allows 50 fF, so the wiring stays listed as open.

23. Coupling between X and the source node
==========================================

The extracted gm_cell couples its X node to the source node s. With 14.5 fF
between them the extracted Q at tt was 89, and with 7.5 fF it is 47,
because the coupling acts as a lead in the local loop. The layout with less
coupling is kept, since it stays closer to the schematic, and the lead
remains the schematic's lead capacitor.

24. Rail starts on the extracted inductor
=========================================

With the extraction of fl_ind in both halves, cmfb_start found no solution
at the first time point of either rail start, even with pair C left at its
settled level, and on the schematic the same start failed at ff_hot once the
wire loads changed. The start was a transient with uic from every node
voltage that wrnodev wrote, and the MOS internal nodes, which wrnodev does
not write and .ic cannot set, began at 0 V. Finer steps, a larger gmin, a
shunt on every node, more digits in the written voltages and the removal of
the extracted capacitors all failed the same way. The start now holds every
written node at its level, with pair C and the ladder nodes at the rail, in
a Newton operating point, which solves the internal nodes alone, and the
transient releases them at t = 0. The settling run before it takes its
operating point the same way, because the transient operating point failed
there at ff_cold.

25. Model noise from the block benches
======================================

The first model gave 171.5 uVrms at tt against the transistors' 147.8
uVrms. Two causes were found. The sf_buf bench biased its sink from a plain
diode, whose noise reached the sink gate unfiltered, so the follower showed
6.16 nV/rtHz against 3.33 nV/rtHz with bias_gen's filtered vbsf. The model
also took the two outputs of each gm_cell as uncorrelated, although most of
a cell's noise is differential, and cell B's differential noise is shorted
by the inductor in the passband. The sf_buf bench now takes its bias from
bias_gen, and the model splits each cell's output noise into its
differential part (Gm times the input-referred density) and the common
rest. The model then gives 155.7 uVrms at tt (model bench at commit b3c7c58).

26. Newton operating points at the corners
==========================================

Seeding Newton from the nodes of a settled run cut each code of the trim
search from a 3 us transient to about 2 s, so the corner's own operating
point was tried the same way. From the nodesets of a run settled at 27 C it
failed at ss_cold and at ff_hot, and at ff_hot it failed even from the
nodes of the corner's own 3 us transient. The bottom plates of switched-off
trim units and the replica lines of bias_gen, switched off after the
fast-settle shot, are held only by leakage at DC: the transient leaves them
near 1.6 V, where DC puts them near 0 V, and Newton diverged from there.
Leaving those nodes out of the nodesets let it converge, but no rule picks
them out of an extraction. The trim search, at 27 C and 3.3 V, converged
at all eight codes for the typical process with ten mismatch samples and
for the slow and fast processes with two samples each, so only its codes
take Newton solutions, and the corner keeps the 3 us transient, which
leaves every figure as it was. These trials ran on copies of the func and
ac decks before commit 8b320b7.

27. Nodesets in a transient operating point
===========================================

With the settled nodesets in the deck, the corner's transient operating
point stopped with "timestep too small" at tt. ngspice starts a transient
operating point from the nodesets, as a start with uic does, while the
devices' internal nodes, which wrnodev does not write, begin at 0 V. Each
nodeset is now scaled by the parameter seeded, which the trim search sets
to 1 and returns to 0 before the corner, so the corner starts from rest as
before. A reset also takes noopiter, gmin and source stepping from the
start-up file but keeps the step and length of the last optran command, so
the search gives its optran line again after each reset.

28. The PD-inverter fault and function_tt
=========================================

The PD-inverter fault was to move from the gain row, five runs of the ac
bench, to function_tt, one run of func. On a patched copy, func at tt gave
22.6 MHz, inside 21.6 to 26.4 MHz: with the holds closed the ladder loses
its series inductors, and the RC response that is left crosses -3 dB near
the same frequency. Its passband gain falls to -12.7 dB. func now has a
second row of the project's own, function_gain_tt, at the gain row's limit
of -10 dB, and the fault is aimed at it.

29. Inductor Q over process and temperature
============================================

At 18 MHz the inductor's 1/Q spread from -0.044 (ss MOS, bcs passives,
125 C) to +0.059 (ff MOS, wcs passives, -40 C) on the schematic, and Q
was -29 at ff_hot on the extraction. Each cell's phase is the lead of the
capacitor across R (+3.2 degrees at tt) less two lags: the source node's,
from the loop's finite gain (1.5 degrees), and the output's, the share of
R's current that charges the X node through M1 instead of reaching M2
(1.2 degrees, w C_X / gm2). The lead followed rppd x cmim and the lags
followed gm of M1 and M2 at fixed currents, so the passives moved 1/Q by
0.05 and temperature by 0.045. These figures come from a copy of the port
bench with zero-volt meters in R, the lead, M1's drain and M2's cascode
(schematic, commit 79057e2).

Three trials on the same copy ruled out the simple leads. 20 fF from X of
one follower to the source of the other lowered 1/Q by 0.023, a lag like
20 fF from X to ground (0.021), and 20 fF from X to its own source lowered
it by 0.014. M2's current raised by 42% from a tracking source changed
nothing, because M2's cascode bias left it 0.35 V of Vsd against 0.31 V of
Vdsat at 125 C, so its gm did not rise.

The fix puts every current of gm_cell on a transconductance reference in
bias_gen, so that gm2 follows 1/rppd, gives M2's cascode 0.6 V at a
tracking unit, and makes the lead two PMOS in inversion plus a small cmim,
so that it follows the loop's MOS capacitance rather than cmim. On the
schematic with the extraction's wire estimates, 1/Q then lies within
-0.016 to +0.021 over the five corners and the five crossings of process,
passives and supply (commit ee6864a).

30. gm_cell HD3 at ff_hot
=========================

A lone gm_cell gave -47.3 dBc at 150 mVpp and 5 MHz at ff_hot. At ff_hot
M2's Vsg is smallest while the X source carries the most current, so the
X source (32u over 0.45 V of rppd) left its saturation: its output
conductance was 31 uS against 2.6 uS at tt, the local loop's DC gain fell
to 16 and M1's drain current grew to 2.6% of R's. The distortion of that
current and of the source node's tracking added in the output. The X
sources are now 64u over 0.35 V, and the lone cell gives -56.2 dBc at
ss_cold with 1.5 V of input common mode and -57.4 dBc at ff_hot (gm_cell
bench, schematic, commit ee6864a).

31. vbp settling after power-down
=================================

vbp settled to 1% in 1.2 to 2.9 us after PD fell, after the tail line. Its
replica, three units at 60 uA, could not pull the bench's 6 pF down from
VDD within the shot, so the line was left 54 mV high and crept in through
its filter. The bench's loads were also far from the circuit: 6 pF on vbp
against about 2 pF of X-source gates, and 2 pF on vbnc against about 3 pF.
The loads now follow the gate areas, vbp's replica has nine units, and
vbnc and vcmb take a replica of their own from the reference. vbn and vbsf,
fed from the pin, bias only cmfb_amp and sf_buf and settle first, so the
bench now compares gm_cell's load lines (vbp, vbpc, vcmb) with its tail
line vbnc.

At the crossings with bcs passives and 3.0 V the reference then started
40 to 50 ns after PD fell, because its idle start-up pull-up is weak, and
the shot is shortest there. vbnc was left 28 mV short at the end of the
shot and crept in through its filter for 0.9 us at ss_hot_bcs. A second
pull-up on the start-up node, on during the shot only, starts the
reference within 20 ns, and a wider switch carries vbp. Every line now
settles within 0.23 us of PD falling and the load lines 18 to 52 ns ahead
of vbnc, at the five corners and the fifteen crossings (bias_gen bench,
schematic, commit 0864935).

32. The lead on the extraction
==============================

Drawn with the lead's PMOS at 7.2 um, the extracted inductor gave 1/Q of
0.026 to 0.034 at 18 MHz, outside the window at every corner (port bench,
commit ad6ea7e). The sign-off simulates extracted devices with the kit's
post-layout setting, which leaves out the model's own fringe capacitance,
and Magic extracts much less in its place, about 0.2 fF against 1.2 fF on a
10 um finger. At X that removed more lag than the drawn wiring added: on
the schematic the setting alone moved 1/Q at tt from -0.013 to +0.022. The
lead's PMOS are now 5 um long, and the extracted 1/Q lies within -0.015
and +0.009 at the five corners and codes 0, 3 and 7 (``make signoff``,
commit b73c6c7).

33. A trim search without a fallback
====================================

At the crossing tt_cm1v5 every filter bench stopped: the trim search's
Newton solution for code 4, from the nodesets of the settled run at
code 3, ended in NaN, and its fallback, a transient operating point,
started from those nodesets and stopped with "timestep too small", as in
section 27. The reference's loop in bias_gen is new since the search was
made cheaper. The search now lets ngspice try gmin and source stepping
after Newton and before the transient: code 4 then converged (22.57 MHz),
and the four benches at tt_cm1v5 ran (commit b27bef2). Where
Newton converges at once, nothing changes: ac at tt gave the same
figures.

34. Power-on with the reference
===============================

At power-on, with the supply ramped from 0 V in 1 us and PD low, pair C sat
55 mV below its reference 1 us after the supply was up at ss_cold_bcs, and
21 mV at ss_hot_bcs (cmfb_start, crossings, commit 5487246). The one-shot
that bypasses the line filters ran while the supply was still rising, from
its RC delay fed by pdb, and ended at 0.6 us, while the reference could
start only once the supply passed about 1.3 V, at 0.42 us. The lines then
settled through their filters, which take about 1 us. The delay capacitor
is now charged by a copy of the reference's current and reset by PD, so
the shot ends a fixed charge after the reference runs: 0.30 to 0.61 us
after PD falls over the corners and crossings, and at power-on after the
reference has started. The power-on error is then 1.5 mV at ss_cold_bcs
and 16.0 mV at ss_hot_bcs (schematic blocks, extracted inductor).


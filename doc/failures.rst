.. ============================================================================
.. failures.rst  design failures met, with cause and fix
.. ============================================================================

===============
Design failures
===============

Each failure below was met in simulation while the first cut was built. The
bench and corner that showed it are given with it. Every figure here is from
the schematic, from `signoff sim` of the named bench or, where a block is
named alone, from a scratch deck of that block.

1. Pixel
========

1.1 Node pulled below X after release
-------------------------------------

The first sequence released M1a with the row still selected. On deselect the
follower's source fell from its read level (about 1.1 V) and, through the
follower's gate capacitance, pulled PIX about 250 mV below X (frame bench, tt:
sleep margin -246 mV), where M1a conducts from X into the node.

Fix: a minimum NMOS gated by SELB parks the follower source at ground while the
row is deselected, and the sequencer keeps M1a on through the reset sample,
deselects the row, waits four cycles (PARK) and only then releases M1a
(RELEASE). The source now falls while the node is still tied to X.

This did not close the fault, for two reasons.

The release itself lands below X. The frame bench first read the release
2 us after valid fell, when the next exposure had already lit the node, and
printed 6 mV above X. Taken before the light, and in the 100 ms dark run, the
release is 19 mV below X at ss_cold and 25 mV below at ff_hot. The cause is
M1a's gate overlap, which still couples the last part of the RSTN edge into
the node after the channel has cut off. A slower edge helps little (M1a and
M1c alone at tt: 24 mV below X with a 300 ns fall, 16 mV with 10 us).

When rows 1 and 2 are read after row 0, their electrodes fall by up to the
clip level on reset, and through about 0.1 fF of coupling each they take
PIX0 to 85 mV below X (frame bench, all three corners). M1a then passes
current from X into the node until the node is back near X.

The fault is open. Both parts need a release above X by about 120 mV, for
example a lift through M1b from a VRST line driven above VHOLD during Lift,
or a dummy on PIX driven by the complement of RSTN. Each changes the pixel's
lines and goes through the plan's review first.

1.2 Floating pixel nodes stop the operating point
-------------------------------------------------

Every pixel node is connected only through its clip diode, the off reset
device and gate capacitance, so ngspice's operating point failed in the
column benches ("trouble with dparea-instance ... xdclip") once holdref was
transistor level.

Fix: the transient benches start from an all-zero state (uic) with the
supplies ramping up in 200 ns, which also exercises both references' start-up
in every run.

2. Benches
==========

2.1 Sleep drift from gmin
-------------------------

The frame bench first showed the read pixel rising 883 mV in the millisecond
after its release. The default gmin of 1 pS across the clip diode, which has
about 2 V across it, and across the reset junctions charged the node by
several pA. With gmin at 1e-15 S and abstol at 1e-15 A in the frame bench the
drift is about 1 mV (tt). Over 100 ms even 1e-15 S across the clip diode
adds about 2 fA, and the dark run drifted 131 mV at ff_hot. At 1e-18 S it
drifts 29 mV, of which the film's 0.8 fA of dark current gives about 17 mV.

2.2 Read noise referred to a node without its film
--------------------------------------------------

The noise bench first held the read node with a voltage source and then
without the photoconductor's 1.5 fF, and referred the output noise to 36.6
uV/e-, where the frame bench measures 25.7. The bench now loads the node with
the film and refers the noise to the selected node, which gives 25.0 uV/e-
beside the frame bench's 25.7.

2.3 Time reversal in the co-simulation
--------------------------------------

A sequencer clock generated inside the d_cosim wrapper scheduled its own
events, and whenever ngspice rejected a time step after one of them, Icarus
reported time reversal, which voids the run. A free-running analog clock
avoided that but forced every idle cycle's edges into the solver.

Fix: the benches drive the clock as one PULSE burst per read (150 cycles each),
so the solver steps freely between reads.

2.4 Leakage sweep lost in iteration error
-----------------------------------------

At gmin 1e-18 S a .dc sweep of the stacked pixel's node gave nA errors with
changing sign. The sweep is now one operating point a step, with the plain
and floor pixels following the swept node and the floor current subtracted,
since the small error that an operating point leaves is common to every
forced node.

Once holdref had its flipped follower, single operating points of the leak
bench failed to converge at 3.6 V, at a different step on each corner, with
abstol 1e-20 A and reltol 1e-4 (CI run of commit 9fd418f). Starting levels
(.nodeset) for the reference, abstol 1e-18 A and reltol 1e-3 converge at all
six points and give the same ratios within 0.1%. The noise bench needed the
same starting levels, a 1 Tohm path from Y to VCLAMP and 1000 iterations for
its Output state, where Y floats.

2.5 Photocurrent per lux
------------------------

The plan's 79 fA per lux at unity quantum efficiency does not follow from
4.09e15 photons/(s m2 lux) over 400 um2, which gives 1.64e6 photons/s, or
262 fA. The photoconductor model uses the computed figure and states a quantum
efficiency of 0.3. The benches set charge directly, so no gain figure depends
on it.

2.6 Lux sweep after the first level
-----------------------------------

The first lux sweep ran one transient a light level in a control loop. From
the second transient on no read completed, because the co-simulated
sequencer is not restarted with the analog circuit. The sweep is now one
transient with a read every 110 us and the light stepping a decade a read.

2.7 Column sweep slope
----------------------

The linrange bench divided deriv(v(cold)) by deriv(v(pixs)), which is zero
where the sweep is flat, and the run failed at ss_cold. The bench now divides
by the sweep's own constant slope.

3. Bias and buffer
==================

3.1 Bias current on rhigh
-------------------------

With rhigh the constant-gm current was 0.61 times typical at ss_cold and 2.0
times at ff_hot, because rhigh moves by about 33% over corners. On rppd it
spans 0.81 to 1.29 times.

3.2 Clamp reference drift
-------------------------

Once the core was on rppd, a drop on rhigh in the clamp reference drifted the
wrong way. A gate-source multiplier plus a drop on rppd now cancel.

3.3 Divider inside the clamp follower loop
------------------------------------------

VCLAMP as 1.47 times the reference, with the divider inside the follower's
loop, put a pole near the loop bandwidth, and a feed-forward capacitor left a
2 us tail at ss. The gain moved into the reference branch and the follower is
unity gain.

3.4 Start-up overshoot
----------------------

A strong kick device (1u/1u) dragged VP to 1.4 V and the reference overshot to
3.2 V. The kick is now 0.3u/2u.

3.5 Buffer gain at a low output
-------------------------------

At 0.3 V output and ff_hot the gain fell to 61 dB, with the output NMOS in
triode. Doubling the output NMOS and the first-stage load, at the same 7:1
ratio, gives 74 dB or more.

3.6 Buffer bandwidth
--------------------

With a 2.5 pF Miller capacitor the GBW was 3.6 MHz at ss. 1.2 pF gives
6.4 MHz with 71 degrees of phase margin.

3.7 Wake settling at ss_cold
----------------------------

The wake bench settled in 1.79 us at ss_cold against 1.5 us. While the load
raises COL after select, about 0.4 uA flows through Cc into X, and the
minimum clamp switch (about 20 kohm) and the VCLAMP follower each left
several mV on VOUT at 1.5 us. The clamp switch is now 2u/6u and the
follower's tail has four units, which gives 1.36 us.

4. Hold and clip reference
==========================

4.1 Clip amplifier could not turn its shunt off
-----------------------------------------------

The NMOS-input amplifier's output could not go below its tail node (about
1.6 V), so the shunt never turned off and VCLIP sat at 1.1 V. The input pair is
now PMOS with an NMOS mirror load.

4.2 Reference current too high
------------------------------

The current divider with 1u/20u devices drew about 15 nA a branch, 124 nA in
all. 0.5u/60u devices draw about 1.7 nA a branch.

4.3 Clip divider lost its ratio when cold
-----------------------------------------

The PMOS stack carries only pA and was still 180 mV off after 2 ms at ss_cold.
A 7:4 MIM divider now sits in parallel.

4.4 Slow start of VHOLD and VCLIP
---------------------------------

The hold-gate node (about 0.8 pF of 2 um gates) charged at nA, and VHOLD was at
59% 1 us after a slow ramp; L = 1 um devices bring it to 98%. VCLIP's nA
pull-up needed 0.3 to 0.5 ms to charge its line (start ratio 0.5 to 0.7); a
MIM from VDD at the 7/11 ratio and a catch follower fix it. The clip loop's
Miller capacitor then fought the supply ramp, which a MIM into a
diode-connected NMOS, mirrored onto the shunt gate, cancels.

4.5 Clip loop ringing
---------------------

With 0.5 pF of slew load and about 1.7 nA the clip loop peaked 117 mV above
VCLIP; a faster loop rang at idle. The compromise still peaked 83 to 91 mV
when 100 nA ramped in over 10 us. The flipped follower of 4.6 replaced it.

4.6 Bright neighbour moves the read output
------------------------------------------

With pixel 3 at 1000 times the read pixel's light, 157 nA flows into VCLIP
through its clip diode. VCLIP rose 122 mV within 5 us and undershot by about
50 mV when the light stopped, and the read node followed through its own
clip diode's junction capacitance. The read output moved 1.30 mV against
1 mV (frame bench, tt) and 3.46 mV at ss_cold. The shunt gate was driven
only by the 1.7 nA amplifier through its Miller capacitor, so the shunt could
take the current only after VCLIP itself had risen, and stayed on after the
light stopped. A four times larger tail deepened the undershoot to 76 mV.

Fix: a flipped voltage follower. XMSENSE has its source on VCLIP and its gate
on CLIP_REF, and drives the small SHUNT_GATE node against a 3.4 nA sink, so
the shunt takes the current within a microsecond. The amplifier only sets
CLIP_REF. With the same 157 nA step, VCLIP now stays within 6 mV from 2 us
after the step on and from 1 us after it stops (holdref alone, all three
corners), and the read output moves 0.25 mV (frame bench, tt).

5. Logic and drivers
====================

5.1 Level-shifter edges too fast
--------------------------------

The first output buffers gave 1.3 to 2 ns edges into 0.5 pF. A 0.5u/1.2u final
stage gives 5 to 8 ns.

5.2 Sequencer bench missed a changed default
--------------------------------------------

The first testbench passed its own phase lengths into the sequencer, so a
changed default in the RTL went unseen. The bench now runs the sequencer on
its defaults and keeps its own copy of the table.

5.3 Slow detailed routing
-------------------------

The stock flow's routing tracks miss the sg13g2 cells' pins, and detailed
routing took 358 s. Tracks at 0.48 um by 0.42 um on Metal1 to Metal5 and a
0.3 layer adjustment bring it to 63 s.

.. ============================================================================
.. design_review.rst  design review findings and their coverage
.. ============================================================================

=============
Design review
=============

1. Plan review
==============

The plan was reviewed before design work by reading it against the
requirements, with cases worked by hand from the kit's model files. No
simulation was run in that review. Each finding below carries its failing
case, its severity, the fix that the design carries and the bench or run that
covers it. Results are schematic figures from `signoff run
signoff/column.toml` in the CI run of commit 5144925, at tt unless another
corner is named, or from the long run that is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Y left floating after the sample: BOT and SAMPLE opened and BOT never
       closed again, so Y was held on 3 to 35 fF of parasitics, with 19 to
       43 e- of frozen kT/C and signal-dependent switch charge.
     - fatal
     - BOT closes one cycle after SAMPLE opens and stays closed through
       Output and sleep.
     - noise bench, Output state: 707 fF held at Y by .ac. frame bench: VOUT
       minus Y before BOT opened is -1.24 mV, spread 0.38 mV over three
       levels (-1.64 mV and 0.53 mV at ff_hot). The sequencer testbench
       fails any cycle with valid high and BOT open (0 failures).
   * - R2
     - The release left PIX 0.15 to 0.25 V below ground, where M1a conducts
       from X into the node at up to several hundred times the plain leakage.
       The leak row at 1.0 V cannot see it.
     - serious
     - Split reset gates. Flush with RSTN and RSTS, lift X and PIX to VHOLD
       through M1c and M1a, release M1a on a slow edge.
     - frame bench: the release lands 23.5 mV below X (21.5 to 25.7 mV over
       the corners), beyond the 15 mV planned, and the node drifts 1.3 mV in
       1 ms (4.5 mV at ff_hot). leak bench: the stacked current from VHOLD -
       20 mV to 1.4 V peaks at 3.1 fA (3.7 fA at ff_hot, 70 C). The 100 ms
       dark run (make dark100ms, doc/runs/dark100ms.txt) drifts 29.5 mV at
       ff_hot and 14.8 mV at ss_cold from the lowest sleep level, the film's
       0.8 fA (about 17 mV) included. Open together with S1.
   * - R3
     - No overvoltage path. A highlight charges PIX toward the film's bias and
       breaks the gate oxides.
     - fatal
     - Minimum p+/n-well clip diode from each PIX to VCLIP, an always-on
       sink-only line near 2.1 V.
     - frame bench, pixel 3 at 1000 times the read pixel's light: PIX3
       reaches 2.90 V (3.02 V at ff_hot), below 3.3 V. The read output moves
       0.25 mV (0.90 mV at ff_hot) but 1.06 mV at ss_cold against 1 mV, so
       the case is open at ss_cold. A faster VCLIP (flipped follower) brought
       it down from 1.30 mV at tt and 3.46 mV at ss_cold.
   * - R4
     - Row select in the follower's well. Its COL-side p+ forward-biases into
       a dark pixel's floating well and clamps COL near 1.6 to 1.85 V.
     - fatal
     - The select sits in its own n-well tied to COL.
     - linrange bench, DC sweep of PIX from -0.3 to 1.8 V at ss_cold with the
       other three dark: current into the deselected wells 1.2 nA peak, the
       displacement current of their well capacitance on the ramp, with COL
       following throughout.
   * - R5
     - Row select drop. With SELB at ground the select's overdrive near dark
       is small, and dCOL/dPIX falls to 0.3 to 0.7 near the reset level.
     - serious
     - Select 2 um wide, well at COL, so its drop stays small with no body
       effect.
     - linrange bench at ss_cold: least dCOL/dPIX of 0.94 over the window,
       and a range of 1.09 V from sequenced reads (0.966 V the least of ten
       mismatch samples) against 0.8 V.
   * - R6
     - Electrode capacitance. A 16 um TopMetal2 electrode is 2.8 fF, and the
       output gain fell to 12 to 19 uV/e-.
     - serious
     - 12 um electrode, 2.5 fF estimated, node budget 6.0 fF.
     - cg bench, one pixel lit: 25.4 uV/e- with a 5.18 fF node (23.7 uV/e-
       and 5.43 fF at ss_cold), and 24.8 uV/e- the least of ten mismatch
       samples. The pixtile is not drawn yet, so there is no extracted
       figure (listed).
   * - R7
     - gmin floor. At 1e-15 S each gmin stamp passes as much as the plain
       device, so a true ratio of 15 reads 2 to 3.
     - serious
     - Leak bench at gmin 1e-18 S, with a floor pixel that has both reset
       paths removed.
     - leak bench at 70 C, 3.0 and 3.6 V: plain 46.3 fA, stacked 2.17 fA,
       floor -0.02 fA, ratio 21.4 (tt); 9.45 at ss_cold, 44.4 at ff_hot.
       Some of its operating points converge only through ngspice's
       transient fallback (listed).
   * - R8
     - Wake path. VCLAMP was unbuffered, and with no row selected the load
       drove COL toward VDD and kicked charge into X at select.
     - serious
     - SELB falls with EN. VCLAMP has a follower.
     - wake bench at ss_cold with bias, cds, colload and a selected pixel:
       1.34 us against 1.5 us, after a wider clamp switch and a stronger
       VCLAMP follower (1.79 us before).
   * - R9
     - Eclipse. A pixel far beyond saturation rises during its reset sample
       and reads dark above about 30 klux.
     - serious
     - Anti-eclipse PMOS in colload holds COL below its reset level plus
       about 0.4 V while ECL is high.
     - make lux-sweep (tt), one pixel from 1 lux to 1e6 lux a decade a read
       with the light on through each read, recorded in doc/runs/luxsweep.txt:
       1.396, 1.386, 1.273, 0.158, 0.074, 0.074 and 0.080 V. The output holds
       full scale beyond saturation but rises 5.8 mV from 1e5 to 1e6 lux, so
       it is not strictly monotonic (listed).

2. Second review
================

A second reading of the plan gave three more cases. Each was simulated at one
corner as given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - After release the node is pushed below X by its own follower's source
       falling at deselect and by the neighbours' electrodes falling when
       they are reset, and M1a then leaks from X into the node.
     - serious
     - A park device holds the follower's source at ground while the row is
       deselected, and M1a is released only after deselect (PARK, RELEASE).
       The neighbours' steps are not fixed yet.
     - frame bench: the release lands 21.5 to 25.7 mV below X, and the node
       is 80 to 85 mV below X after rows 1 and 2 are read. Open, listed in
       signoff/pending. make dark100ms starts the drift from the lowest
       level in sleep.
   * - S2
     - CLAMP opens before the 3 uA load has raised COL to a bright pixel's
       level, so the output clips where 0.8 V of range is needed.
     - serious
     - A settle phase of 50 cycles (2.5 us) between wake and CLAMP opening.
     - linrange bench at ss_cold now takes complete sequenced reads at ten
       stepped exposures: 1.09 V within 1% (0.966 V the least of ten
       mismatch samples).
   * - S3
     - The gain bench lit all four pixels, so the neighbours' coupling did
       not load the node, while in sequential reads it does.
     - serious
     - The cg bench lights only the read pixel. The noise bench refers its
       output to the same node, film included.
     - cg bench 25.4 uV/e- with one pixel lit. The noise bench refers to
       25.0 uV/e- and gives 13.7 e- read noise.

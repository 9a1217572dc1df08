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
covers it. Results are schematic figures from the run named in the last
column, at tt unless another corner is named.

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
     - noise bench, Output state: 777 fF held at Y by .ac. frame bench: VOUT
       minus Y before BOT opened is -1.22 mV, spread 0.34 mV over three
       levels. Sequencer testbench fails any cycle with valid high and BOT
       open (0 failures).
   * - R2
     - The release left PIX 0.15 to 0.25 V below ground, where M1a conducts
       from X into the node at up to several hundred times the plain leakage.
       The leak row at 1.0 V cannot see it.
     - serious
     - Split reset gates. Flush with RSTN and RSTS, lift X and PIX to VHOLD
       through M1c and M1a, release M1a on a slow edge.
     - frame bench: release 6 mV above X, drift 2.1 mV over 1 ms. leak bench:
       stacked current from VHOLD - 20 mV to 1.4 V peaks at 3.1 fA (70 C).
       100 ms dark run (make dark100ms) recorded in doc/runs/dark100ms.txt.
       See also S1, which is open.
   * - R3
     - No overvoltage path. A highlight charges PIX toward the film's bias and
       breaks the gate oxides.
     - fatal
     - Minimum p+/n-well clip diode from each PIX to VCLIP, an always-on
       sink-only line near 2.1 V.
     - frame bench, pixel 3 at 1000 times the read pixel's light: PIX3
       reaches 3.10 V (below 3.3 V, met). The read output moved 1.30 mV
       against 1 mV (open, listed in signoff/pending).
   * - R4
     - Row select in the follower's well. Its COL-side p+ forward-biases into
       a dark pixel's floating well and clamps COL near 1.6 to 1.85 V.
     - fatal
     - The select sits in its own n-well tied to COL.
     - linrange bench, DC sweep of PIX from -0.3 to 1.8 V at ss_cold with the
       other three dark: current into the deselected wells 1.2 nA peak, the
       displacement current of their well capacitance on the ramp.
   * - R5
     - Row select drop. With SELB at ground the select's overdrive near dark
       is small, and dCOL/dPIX falls to 0.3 to 0.7 near the reset level.
     - serious
     - Select 2 um wide, well at COL, so its drop stays small with no body
       effect.
     - linrange bench at ss_cold: least dCOL/dPIX over the window and the
       range of 1.10 V from sequenced reads (met against 0.8 V).
   * - R6
     - Electrode capacitance. A 16 um TopMetal2 electrode is 2.8 fF, and the
       output gain fell to 12 to 19 uV/e-.
     - serious
     - 12 um electrode, 2.5 fF estimated, node budget 6.0 fF.
     - cg bench, one pixel lit: 25.4 uV/e-, node 5.17 fF, and 24.7 uV/e- as
       the least of ten mismatch samples. The extracted pixtile is not drawn
       yet (listed).
   * - R7
     - gmin floor. At 1e-15 S each gmin stamp passes as much as the plain
       device, so a true ratio of 15 reads 2 to 3.
     - serious
     - Leak bench at gmin 1e-18 S, with a floor pixel that has both reset
       paths removed.
     - leak bench at 70 C, 3.0 and 3.6 V: plain 46.3 fA, stacked 2.16 fA,
       floor -0.02 fA, ratio 21.4 (tt); 9.45 at ss_cold, 44.4 at ff_hot.
   * - R8
     - Wake path. VCLAMP was unbuffered, and with no row selected the load
       drove COL toward VDD and kicked charge into X at select.
     - serious
     - SELB falls with EN. VCLAMP has a follower.
     - wake bench at ss_cold with bias, cds, colload and a selected pixel:
       1.36 us against 1.5 us.
   * - R9
     - Eclipse. A pixel far beyond saturation rises during its reset sample
       and reads dark above about 30 klux.
     - serious
     - Anti-eclipse PMOS in colload holds COL below its reset level plus
       about 0.4 V while ECL is high.
     - make lux-sweep, one pixel from 1 lux to 1e6 lux with the light on
       through each read, recorded in doc/runs/luxsweep.txt.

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
     - frame bench: release 6 mV above X, but 85 mV below X after rows 1 and
       2 are read (sleep margin -85 mV). Open, listed in signoff/pending.
       make dark100ms starts the drift from the lowest level in sleep.
   * - S2
     - CLAMP opens before the 3 uA load has raised COL to a bright pixel's
       level, so the output clips where 0.8 V of range is needed.
     - serious
     - A settle phase of 50 cycles (2.5 us) between wake and CLAMP opening.
     - linrange bench at ss_cold now reads complete sequenced reads at ten
       stepped exposures: 1.10 V within 1%.
   * - S3
     - The gain bench lit all four pixels, so the neighbours' coupling did
       not load the node, while in sequential reads it does.
     - serious
     - The cg bench lights only the read pixel. The noise bench refers its
       output to the same node, film included.
     - cg bench 25.4 uV/e- with one pixel lit. noise bench gain 25.0 uV/e-
       and 12.6 e- read noise.

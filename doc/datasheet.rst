.. ============================================================================
.. datasheet.rst  nosleak pixel column datasheet
.. ============================================================================

=========================
nosleak pixel column
=========================

1. Description
==============

The nosleak pixel column reads four amorphous-selenium pixels of a 2x2 tile
on one column line, in IHP SG13G2 on sg13_hv devices. The film collects holes,
so each integration node PIX is reset to ground and rises with light. The
reset is two NMOS in series. During integration their middle node X is held
at VHOLD, about 0.12 V, by a minimum hold device, so the device facing the
node (M1a) sees a negative gate-source voltage and the node leaks far less
than through a single reset device.

A PMOS follower with its body on its source drives the column line through a
row select in its own n-well. Clamp-and-sample CDS on cap_cmim takes the
signal level and then the reset level of the same pixel (double delta
sampling), and a two-stage Miller buffer in unity gain drives 2 pF. Between
reads everything powers down except the hold and clip references, so the
pixels keep integrating while the column sleeps. A SystemVerilog sequencer
times each read at 20 MHz.

Every figure in this datasheet is from the schematic, simulated with the
kit's models, junction areas computed by the models and estimated wire loads
(cparasitic). No block is drawn yet.

2. Blocks
=========

The column is built from the blocks below, each one SPICE subcircuit in ip/.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Block
     - Contents
   * - pixel
     - M1a (0.3/2 um, gate RSTN), M1b (gate RSTS, to VRST), M1c hold device
       (X to VHOLD, gate HOLD), PMOS follower 0.6/0.5 um, PMOS select 2/0.4 um
       in a well tied to COL, park device holding the follower source at
       ground while deselected, clip diode to VCLIP, 2.5 fF electrode
   * - pixtile
     - four pixels on one column line, 0.1 fF between side neighbours
   * - colload
     - 3 uA PMOS load (3/4 um), anti-eclipse PMOS gated to VECL while ECL
       is high, 1.5 pF column line of a 256-row array
   * - cds
     - Cc of three 0.7 pF cap_cmim units from COL to X, clamp switch to
       VCLAMP, sample switch X to Y, Cs of one unit with a bottom-plate
       switch
   * - ota
     - two-stage Miller amplifier, PMOS input pair, power-down clamps on
       every internal node
   * - bias
     - constant-gm reference on rppd with start-up and enable, VBP and VBN,
       VECL, and the VCLAMP follower
   * - holdref
     - always on: PTAT VHOLD from a weak-inversion self-cascode, and VCLIP at
       7/11 of VDD from a sink-only shunt regulator
   * - lvlsh, drivers
     - 1.2 V to VDD level shifters for every control line; RSTN falls on a
       slew-limited stage
   * - column
     - top level of the blocks above
   * - seq
     - read sequencer (rtl/seq.sv), through the stock OpenROAD flow on
       sg13g2_stdcell

3. Operation
============

A read starts on the sequencer's start input with a row address. The table
gives the phases in order with their default lengths in 50 ns cycles, all of
them parameters of rtl/seq.sv. A read takes 141 cycles (7.05 us).

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Phase
     - Lines
     - Cycles
   * - Wake
     - EN rises and the row's select falls together, CLAMP, SAMPLE and BOT
       close
     - 30
   * - Settle
     - the load raises COL to the pixel's signal level with X clamped
     - 50
   * - Clamp
     - CLAMP opens, X holds the signal level
     - 1
   * - Flush
     - HOLD falls, then RSTN, RSTS and ECL rise
     - 10
   * - Lift
     - RSTS falls, then HOLD rises and X and PIX go to VHOLD
     - 4
   * - Reset settle
     - COL settles to the reset level with RSTN still high
     - 22
   * - Sample
     - BOT opens, SAMPLE opens one cycle later, BOT closes one cycle after
       that
     - 3
   * - Output
     - VOUT valid, valid asserted
     - 10
   * - Sleep
     - ECL falls, the row is deselected and EN falls
     - 1
   * - Park
     - the follower's source falls to ground while PIX is still tied to X
     - 4
   * - Release
     - RSTN ramps down and M1a opens
     - 6

M1a is released only after the row is deselected, so the follower's source
step does not reach the floating node. The figure below shows three reads of
pixel 0 from the frame bench at tt (make frame).

.. image:: frame_read.png

4. Electrical characteristics
=============================

The table lists the specification's rows with their worst figure over the
corners and mismatch samples that each row names. Corners are tt (3.3 V,
27 C), ss_cold (ss, 3.0 V, 0 C) and ff_hot (ff, 3.6 V, 70 C).

DATASHEET_TABLE

The design-review runs give the further figures below.

DATASHEET_REVIEW

5. Open items
=============

The items below are not met or not built yet. The same list is printed by
CI from signoff/pending.

DATASHEET_OPEN

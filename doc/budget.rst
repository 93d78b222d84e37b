Budget of the CS-ROM
====================

The array of the CS-ROM is built from the diffusion-programmed cell pair
``rom_cell``. Every bit is an ``nfet_01v8`` of W = 0.42 um and L = 0.15 um with
its drain on the shared bitline contact and its gate on its word line. A stored
0 has its source on a VSS contact, and a stored 1 ends its source diffusion
0.25 um past the gate, cut from every VSS contact by the diffusion spacing, so
that its source floats. The bitline therefore sees the same drain junction,
overlap and gate edge for every data. The row pitch is 0.69 um and the column
pitch 0.72 um, so a 32-row bitline is 22.08 um long. This document records the
measured figures that replace the first estimates of the architecture, each
with the run that made it.


1. Bitline capacitance
----------------------

1.1 Row pitch
~~~~~~~~~~~~~

The pitch is the sum of the rules below. The drain between the two gates of a
pair holds only its contact, because every bit keeps its transistor. Across the
boundary between two pairs each row draws its own source, so the two sources
must clear each other by the diffusion spacing for every pair of neighbours.

.. list-table::
   :header-rows: 1

   * - part of one row
     - rule
     - um
   * - gate
     - minimum L of ``nfet_01v8``
     - 0.15
   * - half the drain
     - licon to gate (licon.11) 0.055, half a licon 0.085
     - 0.14
   * - half the gap to the next pair's gate
     - two sources of stored 0, each 0.055 + 0.17 + 0.04 (licon.11, licon,
       licon.5a), and the diffusion spacing 0.27 (difftap.3), halved
     - 0.40
   * - row pitch
     -
     - 0.69

A stored 1 beside a stored 0 needs 0.25 (poly.7) + 0.27 + 0.265 = 0.785 um
between gates, and two stored 1 need 0.77 um, so two stored 0 set the gap at
0.80 um. Sharing one source between two neighbouring stored 0 would save
0.0075 um per row, but the boundary would then have to be drawn from the data
of both pairs. The two gates of a pair lie 0.43 um apart, closer than two poly
contact pads allow (0.27 + 0.21 um), so the tile staggers the word-line
contacts of the two rows of a pair by 0.54 um. The tile ``rom_tile_32x4``
measures 130.63 um2, against 96.11 um2 for the first cell, whose pitch was
0.55 um.

1.2 Method
~~~~~~~~~~

The tile ``rom_tile_32x4`` (32 rows, 4 bitlines and the dummy bitline) and the
tile ``rom_tile_32x4_inverted``, which holds every bit inverted, are extracted
by ``signoff extract`` (Magic, capacitance only). Both tiles are signed off in
DRC and LVS. In ngspice each line in turn floats while every other line and
every word line is held at VSS, as a bitline is between the release of its
pulldown and the end of the share (design review DR5). A constant current of
5 uA charges the floating line from 0 V, and the capacitance is I·Δt/ΔV over
two bands. The share band runs from 0.05 to 0.15 V, which brackets the
sharing voltage. The dummy band runs from 0.2 V to the corner's VDD, the band
through which the dummy bitline falls in a share. The corners tt, ss_cold and
ff_hot take their process, supply and temperature from the specification's
corner table.

The figures below were made by the command below (signoff 1.6c, ngspice 45,
the kit's combined models). ``make test`` runs the same command, so CI fails
whenever the limits of section 1.4 are missed.

.. code-block:: sh

   make budget
   # runs: signoff extract signoff/csrom.toml rom_tile_32x4 rom_tile_32x4_inverted
   #       python3 benches/cbl.py build/extracted/rom_tile_32x4.spice \
   #           build/extracted/rom_tile_32x4_inverted.spice --out build/cbl \
   #           --corner tt --corner ss_cold --corner ff_hot
   #       python3 -m kimlo.budget build/cbl/tt.txt build/cbl/ss_cold.txt build/cbl/ff_hot.txt

1.3 Results
~~~~~~~~~~~

The contents of ``rom/tile_32x4.hex`` put 32 stored 0 on BL0, 32 stored 1 on
BL1, the pairs 01 and 10 on BL2 and the pairs 00 and 11 on BL3, so the
inverted tile swaps the two extremes. The table lists the share band in fF.
The hand count of ``kimlo/bitline.py`` is the same for every line, because the
data no longer enters it.

.. list-table::
   :header-rows: 1

   * - corner
     - BL0 tile / inverted
     - BL1 tile / inverted
     - BL2 tile / inverted
     - BL3 tile / inverted
     - BLD
     - hand count
   * - tt, 1.8 V, 27 C
     - 13.54 / 13.54
     - 14.08 / 14.07
     - 14.08 / 14.08
     - 13.80 / 13.80
     - 14.43
     - 13.55
   * - ss_cold, 1.62 V, -40 C
     - 14.13 / 14.13
     - 14.67 / 14.67
     - 14.67 / 14.67
     - 14.39 / 14.39
     - 15.02
     - 13.55
   * - ff_hot, 1.98 V, 85 C
     - 12.82 / 12.83
     - 13.37 / 13.36
     - 13.36 / 13.37
     - 13.08 / 13.08
     - 13.72
     - 13.55

The dummy band gives the table below in fF.

.. list-table::
   :header-rows: 1

   * - corner
     - BL0
     - BL1
     - BL2
     - BL3
     - BLD
     - hand count
   * - tt
     - 11.84
     - 12.38
     - 12.38
     - 12.10
     - 12.73
     - 11.86
   * - ss_cold
     - 12.36
     - 12.90
     - 12.90
     - 12.62
     - 13.25
     - 11.95
   * - ff_hot
     - 11.26
     - 11.80
     - 11.80
     - 11.52
     - 12.16
     - 11.77

The largest difference between a line of the tile and the same line of the
inverted tile is 0.031 % (BL2 in the dummy band at ff_hot). A bitline of 32
stored 1 therefore carries the same load as one of 32 stored 0 to within the
accuracy of the ramp, where the first cell gave 6.99 against 13.87 fF.

The lines still differ by their position. BL0 lies at the edge of the tile
with one neighbour, BL3 and BLD lie beside the 0.24 um gap before the dummy
column, and BLD has the VSS strip of the dummy column as its second
neighbour. The spread from BL0 to BLD is 6.6 % at tt. Inside the 33-column
array only the edge columns and the dummy column differ in this way.

At tt the hand count of BL0 splits into 2.38 fF of junction area, 0.33 fF of
field sidewall, 2.96 fF of gate-edge sidewall, 2.95 fF of overlap and 4.93 fF
of wire.

1.4 Limits of the bench
~~~~~~~~~~~~~~~~~~~~~~~

``benches/cbl.py`` exits non-zero when a line of the tile and the same line of
the inverted tile differ by more than 2 % in any band at any corner, or when a
measured value lies outside 0.7 to 1.3 of its hand count. The measured over
hand ratio lies between 0.998 and 1.074 at tt, 1.034 and 1.109 at ss_cold and
0.947 and 1.033 at ff_hot. The hand count takes the unit values of the tt
model card at every corner, which is why the ratio follows the corner.

1.5 Second simulation
~~~~~~~~~~~~~~~~~~~~~

A small-signal AC run at tt on the same two extractions (each line biased at
0.1 V, 1 MHz, every other line and word line at VSS) gave 13.52, 14.06, 14.06,
13.78 and 14.42 fF for BL0, BL1, BL2, BL3 and BLD of the tile, and 13.53,
14.06, 14.07, 13.78 and 14.42 fF for the inverted tile. Both lie within 0.2 %
of the ramp. The AC deck was run once from a scratch folder and is not part of
CI.


2. Sharing voltage and bitline energy
-------------------------------------

The sharing voltage follows from the charge on the shared nodes. The dummy
falls from VDD to V_CS and each selected bitline rises from VSS, so
``kimlo/analysis.py`` takes the dummy's dummy-band value C_D apart from the
data bitline's share-band value C_BL.

    V_CS = (K·C_D + C_R)·VDD / (M·(C_BL + C_I) + K·C_D + C_R)

The bitline term of the read energy is M·(C_BL + C_I)·V_CS·VDD, the charge
that restores C_CS from VDDCS (design review DR3 and DR5). The table below was
printed by ``python3 -m kimlo.budget`` in the ``make budget`` run of section
1.2, for balance loads C_I = C_R of 22 and 27 fF, M = 8 and K = 1. Each range
runs from the least to the greatest data bitline of the two tiles, with all
eight selected lines at that value.

.. list-table::
   :header-rows: 1

   * - corner
     - C_D (fF)
     - V_CS at 22 fF (V)
     - V_CS at 27 fF (V)
     - energy at 22 fF (fJ)
     - energy at 27 fF (fJ)
   * - tt, 1.8 V
     - 12.73
     - 0.193 to 0.196
     - 0.194 to 0.197
     - 100.3 to 100.4
     - 114.7 to 114.8
   * - ss_cold, 1.62 V
     - 13.25
     - 0.174 to 0.176
     - 0.175 to 0.177
     - 82.5 to 82.6
     - 94.1 to 94.3
   * - ff_hot, 1.98 V
     - 12.16
     - 0.213 to 0.216
     - 0.214 to 0.217
     - 119.3 to 119.5
     - 136.7 to 136.9

Of the energy at tt, the bitlines themselves take M·C_BL·V_CS·VDD = 38.2 to
39.2 fJ (hand product of the figures above), and the rest is the sense-node
load.

V_CS now moves by at most 3 mV with the position of the selected lines, where
the first cell let it move from 0.203 to 0.245 V with their contents, and every
value lies inside the window of 0.15 to 0.30 V. The extracted wiring
capacitance is the same at every corner, because the kit's high and low
capacitance corners change only its capacitor devices, so the ss_cold and
ff_hot figures carry the device corners alone. Section 6 rewrites the rest
of the read-energy budget from the measured amplifier and read path.

3. The whole array
------------------

3.1 Floor plan and area
~~~~~~~~~~~~~~~~~~~~~~~

``rom_array_32x32`` holds 32 word lines by 32 bitlines in eight groups of
four, with the dummy bitline at the right, programmed from
``rom/csrom_32x32.hex`` (one period of a sine in 128 signed bytes, 521 of the
1,024 bits store 1). Address A[6:2] selects the word line, A[1:0] the bitline
within each group, and bit i lies in group i; ``kimlo.contents.place`` holds
that mapping alone. An ``array_strap`` stands before every group: the word
lines pass through it in poly, the VSS lines of every row meet its vertical li
strip under a met1 strip, and a p-tap with one contact sits at each of the 15
inner pair boundaries, where neither pair has poly. The strap is 0.42 um wide,
the sum of the tap's contact (0.17) and its p implant on both sides (2 x
0.125); the implant may not overlap the cells' n implant, and 0.125 plus the
cells' 0.15 margin clears the 0.27 um diffusion-to-tap rule. The tap is 0.45
um tall to meet the p-tap area rule of 0.07011 um2. Right of the last group
the dummy column keeps its VSS strip and p-tap run as in the tile.

No n-diffusion lies more than 2.86 um from a tap (BL31, between the last strap
and the run at the dummy), against the 15 um of the latch-up rule LU.2, which
Magic's full DRC checks. The fault ``strap_taps_dropped`` leaves the straps'
taps out and fails that rule at 768 places, so the rule runs on the array.

The array measures 29.37 um by 22.33 um, 655.8 um2 (signoff figure
``rom_array_32x32.area_um2``), against about 570 um2 before taps in
architecture section 5.7. The 33 columns of cells take 524.6 um2, the eight
straps 74.2 um2 (11 %), and the word-line contacts, the poly gap before the
dummy and the VSS strip and tap run at the right the rest.

3.2 Bitline capacitance in the array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cbl-array`` ramps five lines of the extracted array at tt in one deck,
with every other port at VSS. The figures below come from one run of it on
the development machine with the met2 rails of section 3.3 in place (about
68 s wall and 66 s CPU); it is not part of CI. A run before the rails were
drawn gave 0.09 fF less on every line, the two crossings of each bitline
under the rails.

.. list-table::
   :header-rows: 1

   * - line
     - place
     - share band (fF)
     - dummy band (fF)
     - tile line in that place, share band (fF)
   * - BL12
     - first of group 3, strap on its left
     - 14.51
     - 12.81
     - BL0 13.54 (tile edge, nothing on its left)
   * - BL13
     - interior, neighbours on both sides
     - 14.19
     - 12.49
     - BL1 14.08
   * - BL15
     - last of group 3, strap on its right
     - 14.51
     - 12.81
     - BL3 13.80 (dummy gap on its right)
   * - BL31
     - last of group 7, dummy gap on its right
     - 13.89
     - 12.19
     - BL3 13.80
   * - BLD
     - dummy
     - 14.52
     - 12.82
     - BLD 14.43

The interior line lies 0.11 fF (0.8 %) above the tile's, of which 0.09 fF are
the rails. The lines beside a strap carry 0.6 to 0.9 fF more than the tile's
edge lines, because the met1 of the strap's VSS strip lies 0.325 um away, so
the first and last line of each of groups 0 to 6 and the first line of group 7
are 14.51 fF. Over the array the data lines span 13.89 to 14.51 fF at tt. With
C_D = 12.82 fF, C_I = C_R = 22 fF, M = 8 and K = 1,
``kimlo.analysis.balanced_v_cs`` gives V_CS of 0.192 to 0.195 V over that span,
and the bitline energy 100.6 to 100.8 fJ, within 0.4 % of the figures of
section 2.

3.3 VSS resistance from a cell to a tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row's VSS li line (0.17 um wide) runs from a cell's source contact to the
straps on both sides. With Magic's sheet values (li 12.8 ohm/sq, met1 0.125
ohm/sq, mcon 9.3 ohm) a micrometre of that line is 75.3 ohm. Bitline k of a
group (k = 0 to 3) lies 0.57 + 0.72·k um from the strap on its left and
2.73 - 0.72·k um from the one on its right. In group 7 the right side is the
full-height li sheet between the dummy column and its tap run, 3.48 - 0.72·k
um away.

.. list-table::
   :header-rows: 1

   * - cell
     - left (ohm)
     - right (ohm)
     - both in parallel (ohm)
   * - k = 0 or 3, groups 0 to 6
     - 42.9 or 205.6
     - 205.6 or 42.9
     - 35.5
   * - k = 1 or 2, groups 0 to 6
     - 97.1 or 151.3
     - 151.3 or 97.1
     - 59.2
   * - BL29 (k = 1, group 7)
     - 97.1
     - 207.8
     - 66.2
   * - BL30 (k = 2, group 7)
     - 151.3
     - 153.6
     - 76.2
   * - BL31 (k = 3, group 7)
     - 205.6
     - 99.4
     - 67.0

In a strap a row's line meets the tap contact 0.26 um away (19.6 ohm of li)
for every row but WL0 and WL31, whose lines lie 1.12 um from the nearest tap;
there the met1 strip with an mcon at each end (2 x 9.3 ohm and under 1 ohm of
met1) carries it in about 20 ohm, beside 84 ohm of li. The tap run at the
dummy has contacts all along it. The largest resistance of the li and met1
runs from a cell's source to a tap is therefore at BL30 on WL0 or WL31:
153.6 ohm to the right in parallel with 151.3 + 20 ohm to the left, about 81
ohm. Without straps, with taps only at the dummy as in the tile, BL0 would
lie 23.6 um from the li sheet at the dummy, about 1,780 ohm.

Two contacts lie outside that count: the cell's own source licon on
n-diffusion (185 ohm in Magic's table) and the tap's licon (585 ohm). The
read current flows from the source to VSS, so the tap contact matters only for
the small substrate current.

The straps' met1 strips would otherwise reach the VSS pin on the dummy's strip
only through the 32 row lines. Two met2 rails, on the VSS line of the first
and of the last row, join every strip to the dummy's VSS strip with one via
each, so that the level above finds VSS in metal on every strap.

3.4 Second figure from Magic's resistance extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand count was compared once with Magic's resistance extraction. A scratch
copy of the project gave ``rom_array_32x32`` the setting parasitics = "rc"
and ran ``signoff extract``; a scratch script (not committed) kept the
resistors of the VSS net and solved them in ngspice with 1 A driven into one
stored 0's source node at a time. Magic puts one 225 ohm resistor between a
source node and its row line: the n-diffusion licon (185 ohm) and 40 ohm of
diffusion from the gate edge to the contact, which the hand count leaves out.
Its own netlist has an li node at each tap licon, so the figures to a tap stop
before the tap's 585 ohm. The table gives Magic's figures less those 225 ohm,
for the layout with the rails (each figure from the one run of the script on
that layout).

.. list-table::
   :header-rows: 1

   * - cell
     - to the two strips held at VSS (ohm)
     - to the nearest tap (ohm)
     - to the VSS pin (ohm)
     - hand count, li to the strips (ohm)
   * - BL0 on WL0, WL16, WL28
     - 35.5 to 39.3
     - 43.9 to 51.9
     - 50.6 to 55.7
     - 35.5
   * - BL1 on WL0, WL16, WL27
     - 59.2 to 61.2
     - 68.6 to 73.4
     - 72.5 to 76.3
     - 59.2
   * - BL13 on WL0, WL15, WL30
     - 59.2
     - 67.8 to 72.9
     - 69.9 to 73.7
     - 59.2
   * - BL30 on WL0 and WL15
     - 76.1
     - 80.6 to 82.1
     - 81.9 to 85.4
     - 76.2
   * - BL31 on WL0 and WL15
     - 66.8
     - 69.3 to 69.9
     - 72.3 to 75.3
     - 67.0

The li run to the strips agrees with the hand count within 0.1 ohm except at
the array's lower left corner, where Magic joins the row line to the strip
higher up (BL0 and BL1 on WL0). The largest figure to a tap is 82.1 ohm at
BL30 on WL0, against the 81 ohm of the hand count; down the strap Magic finds
3 to 15 ohm against the hand count's 19 to 20 ohm, because the met1 strip
makes every tap of a strap nearly equal. Where a bitline stores 1 on a row
asked for, the nearest stored 0 on that bitline was used, hence WL16, WL27,
WL28 and WL30. Before the rails the largest figure to the VSS pin was 128 ohm
(BL1, the cell farthest from the pin), because the strips joined the pin only
through the row lines; with them it is 85.4 ohm. For a read the cell therefore
sees about 310 ohm in series with its transistor at worst, source contact and
diffusion included.


4. Sense amplifier
------------------

4.1 Circuit
~~~~~~~~~~~

The sense amplifier is a dual-reference PMOS current latch that cuts itself
off. A PMOS tail MT, switched by SAEB (the sense enable, active low), feeds
node T. P1 and P2, both on V_IN, run from T into node XA, and P3 on VSS and P4
on V_REF from T into node XB. A cross-coupled PMOS from each of XA and XB
feeds the outputs ZERO and ONE, and a cross-coupled NMOS and a reset gated by
SAEB tie each output to VSS. The decision compares 2·I(V_IN) with I(0) +
I(V_REF), so ZERO wins for a stored 0 and ONE for a stored 1. Once the outputs
part, the losing side's cross-coupled PMOS has its gate at VDD, so the losing
branch stops without a cut-off switch or any logic, and no current flows once
the winner has reached VDD. An inverter on each output (ZEROB, ONEB) sets or
resets the NAND latch ``latch`` that holds DOUT, and DONE = NAND(ZEROB, ONEB)
rises at the decision. The devices are listed below.

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - role
   * - P1, P2, P3, P4
     - 1.0 / 0.25 each, two fingers of 0.5
     - input quad in ``matched_pair``, A B B A with a dummy at each end,
       inside an n-tap ring
   * - MT
     - 1.5 / 0.25, two fingers
     - tail, gate SAEB
   * - cross-coupled PMOS
     - 1.0 / 0.25 each, two fingers about the output strip
     - XA to ZERO with gate ONE, XB to ONE with gate ZERO
   * - cross-coupled NMOS
     - 0.42 / 0.3 each
     - ZERO and ONE to VSS, each gated by the other output
   * - resets
     - 0.42 / 0.15 each
     - ZERO and ONE to VSS while SAEB is high
   * - balance loads
     - 7 x 1.0 / 0.25
     - replicas of P4 with gate V_IN and channel on VDD
   * - gates
     - NMOS 0.42 / 0.15, PMOS 0.42 / 0.25
     - ``logic.py`` inverters and NAND, and the latch

Every PMOS is 0.25 um long or longer, so the standby rule of architecture 5.4
holds for all of them. The tail and the cross-coupled devices were sized from
Monte Carlo runs of the extracted amplifier in the offset bench (section 4.3).

The layout is 13.68 x 19.33 um with its implants, 264.4 um2 in the ``signoff
run`` of this landing, against 432.6 um2 for the first amplifier. From the
bottom it holds the balance loads and an n-tap, the matched pair with the tail
left of it, the two cross-coupled columns, each a PMOS pair under an NMOS pair,
mirror images about the pair's centre, and two rows of gates. The inverters and
the NAND fill the first row, with the inverters at mirror places over the
output strips, and the latch sits half turned on top of them, sharing the VDD
rail, with its set and reset inputs right over ONEB and ZEROB. DONE is a met2
pin over the NAND's output. The only break in the mirror symmetry is where
ZERO and ONE cross to the other column's gates. ``rules/output_balance.py``
reads the extracted netlist in ``make balance`` and fails when the wiring
capacitance of ZERO and ONE differs by more than 0.1 fF. It printed 2.548 and
2.513 fF in the run of this landing, 0.035 fF apart, and a separate
scratch sum of the same netlist gave the same figures. No trim is drawn.

4.2 Balance of the shared nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each amplifier puts one P4 gate on V_REF and P1, P2 and the balance loads on
its V_IN. The capacitance of each node was measured on the extracted amplifier
by the charge that a step of 0.1·VDD on the node draws with SAEB high and T at
its resting voltage (a scratch deck, not committed). The table below gives the
amplifier's own share of each node, C_R for eight amplifiers on V_REF against
C_I on one V_IN.

.. list-table::
   :header-rows: 1

   * - corner
     - V_REF, one amplifier (fF)
     - C_R, eight (fF)
     - C_I (fF)
     - C_R / C_I
   * - tt
     - 2.77
     - 22.17
     - 23.07
     - 0.961
   * - ss_cold
     - 2.81
     - 22.46
     - 23.01
     - 0.976
   * - ff_cold
     - 2.78
     - 22.24
     - 23.27
     - 0.956
   * - ff_hot
     - 2.75
     - 21.99
     - 23.14
     - 0.950

P4 adds only about 0.6 fF to V_REF, because with T resting at 0.7 to 1.0 V and
its gate near 0.2 V it is barely inverted, while the balance loads on VDD are
fully inverted. The 2.16 fF of wiring on V_REF per amplifier therefore carries
most of C_R. Seven loads put C_R within 5 % of K·C_I at every corner. An
earlier drawing with six loads put it 9 % above at tt. As a second figure, a
hand count of C_I at tt gives 14.7 fF for the seven loads at 8.4 fF/um2, 6.71
fF of wiring and about 1.2 fF for P1 and P2 at P4's 0.6 fF each, 22.6 fF
against the 23.07 fF measured.

When SAEB falls, T jumps by 0.9 to 1.5 V and kicks both nodes. In the offset
bench without mismatch (a scratch deck built like the bench, which reads V_IN
and V_REF 0.25 ns after SAEB falls), V_REF rose by 115 mV at tt, 60 mV at
ss_cold, 145 mV at ff_cold and 180 mV at ff_hot, and V_IN by 0.504 to 0.510 of
that at every corner. The kick into V_IN is therefore half the kick into V_REF
within 2 %, with the loads on VDD and no load on the tail.

The read path must keep this balance. It adds the mux and share-switch
junctions, the V_IN reset and the wiring to each V_IN and, through eight share
switches and their dummies, to V_REF. It has to add to V_REF the same
capacitance that it adds to one V_IN, plus the 0.9 fF by which C_R falls short
of C_I at tt, or trim the balance loads by the difference.

4.3 Offset
~~~~~~~~~~

``benches/offset.sp`` runs one mismatch sample per run on the extracted
``sense_amp``. After a precharge it shares for 0.5 ns, draws a current from
V_IN for 1.0 ns, fires SAEB and reads the decision on the labelled nets ZERO
and ONE 2 ns later. At ss_cold the amplifier takes longer than 2 ns to decide
an input near its trip, and a sample that has not decided by then counts as a
0, so the ss_cold figures lie above the static trip point. The trip is found
by bisection on the current over 16 uA in 7 steps, and offset_frac is
(V_trip - V_CS/2)/V_CS with V_CS the V_IN of the read with nothing drawn. The
last step of the search is 125 nA, which moves V_IN by about 3.3 mV, or 0.015
of V_CS, with the amplifier's own load on V_IN. A search whose bracket never
closes voids the run. The parts that are not drawn yet stand in as listed
below.

.. list-table::
   :header-rows: 1

   * - part
     - stand-in
   * - bitlines
     - 14.2 fF on V_IN (section 3.2), 14.5 fF for the dummy
   * - share switch
     - a kit nfet of 0.84 / 0.15 per group with a 0.42 um dummy on V_IN. The
       V_REF-side dummies total 2.20 um for the eight switches, as sized for
       the first amplifier; the share row of the read path replaces them
   * - the other seven groups
     - one node with their bitlines, switches, input gates and seven balance
       loads each, and their own wiring of 6.71 fF on V_IN and 2.16 fF on
       V_REF each, as extracted
   * - their amplifiers
     - seven P4 gates on V_REF and fourteen input gates on the lumped node,
       whose sources and drains follow the amplifier under test's T, XA and
       XB (ideal copies), so that V_REF takes the kick of eight amplifiers
       firing together

The row sense_offset asks that the mean plus or minus 3 sigma of 50 samples
lies within -0.40 to 0.40 at tt, ss_cold, ff_cold and ff_hot. The table below
was printed by ``signoff sim signoff/csrom.toml offset --corner C --samples
50`` on the landed layout.

.. list-table::
   :header-rows: 1

   * - corner
     - V_CS (V)
     - V_REF - V_IN (mV)
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - tt
     - 0.212 to 0.216
     - -4.2 to 0.4
     - -0.034
     - 0.083
     - -0.284
     - 0.216
   * - ss_cold
     - 0.193 to 0.196
     - -10.2 to -5.6
     - -0.042
     - 0.082
     - -0.288
     - 0.204
   * - ff_cold
     - 0.232 to 0.236
     - 6.8 to 11.3
     - 0.038
     - 0.084
     - -0.214
     - 0.290
   * - ff_hot
     - 0.232 to 0.235
     - -0.4 to 3.9
     - 0.015
     - 0.084
     - -0.235
     - 0.266

The row is met at tt, ff_cold and ff_hot with 0.11 of margin. The ss_cold
figures are read before every sample has decided and overstate the margin
there. The worst figure at the other three corners, 0.290 at ff_cold, is
smaller than the first amplifier's 0.368 there. The stand-in share switch
leaves V_REF up to 11 mV from V_IN at ff_cold, because its V_REF-side dummies
were sized for the first amplifier at tt.

The sizes came from Monte Carlo runs of the extracted amplifier in this
bench. The first layout, with cross-coupled PMOS of 1.0 / 0.25, cross-coupled
NMOS of 0.42 / 0.15 and a tail of 1.0 / 0.25, gave a sigma of 0.112 at tt in
50 samples and missed the row there (mean - 3 sigma -0.417). The cross-coupled
PMOS then set much of the branch current, as design review DR31 found at
0.42 / 0.25. With them at 2.0 / 0.25 and a tail of 1.5 / 0.25 the sigma fell
to 0.096 at tt but stayed at 0.139 at ff_hot. Scratch runs of 24 samples at
ff_hot on copies of that netlist (not committed) then showed where the spread
came from: the cross-coupled NMOS four times as wide gave 0.089, the resets
four times as wide 0.101, the tail twice as wide 0.167, and the cross-coupled
NMOS at 0.42 / 0.3, half the gate area of the wider pair, 0.092. With those
NMOS, 32 samples at each corner gave 0.071 to 0.078 with cross-coupled PMOS of
2.0 / 0.25 and 0.079 to 0.085 with 1.0 / 0.25, so the smaller PMOS were kept.
Halving them once more, to one finger of 0.5 um, doubled the sigma (0.158
against 0.081 at tt, 32 samples). Drawing the resets on the inner side of each
column, which shortened the SAEB line and saved 2.3 fJ, moved the mean at tt by
-0.05 and raised the sigma to 0.10 in the full row, so the resets stay on the
outer side.

The fault ``sense_pair_skewed`` gives P1 and P2 four fingers each, so that
branch A is twice as wide as branch B. It passes DRC and LVS, and in the
offset row it gives mean + 3 sigma of 0.493 at tt and 0.357 at ss_cold and
leaves the search's bracket open in one of the 50 runs at ff_cold and three at
ff_hot, so the row fails. The fault of the first landing gave P1 and P2 a
third finger each. That smaller skew is kept as the case
``tests/cases/pair_skewed_by_half.patch``. Run through the same row it gives
0.284 at tt, -0.241 at ss_cold, 0.377 at ff_cold and 0.371 at ff_hot, inside
the row, so the offset row does not catch it. The extra current of the wider
branch is largely cancelled by the extra drain capacitance on XA and the
extra gate charge that kicks V_IN. The case stands in ``signoff/pending`` as a
known weakness.

4.4 Trip sensitivity to the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trip moves when one output carries more capacitance than the other. The
table below gives offset_frac without mismatch, as built and with 0.5 fF added
from ZERO or from ONE to VSS inside the extracted ``sense_amp``. It was run
from scratch copies of the run folders of ``signoff sim signoff/csrom.toml
offset --corner C --samples 0``, each copy with one capacitor added to
``cells.spice`` and with the search lengthened from 7 to 11 steps (0.001 of
V_CS). The copies without the capacitor gave the same figures as signoff to
the printed digits. Every trip of the 11-step search lies inside the last
bracket of the bench's 7-step search.

.. list-table::
   :header-rows: 1

   * - corner
     - as built
     - 0.5 fF on ZERO
     - 0.5 fF on ONE
     - ZERO, per fF
     - ONE, per fF
   * - tt
     - -0.031
     - -0.178
     - 0.108
     - -0.29
     - 0.28
   * - ss_cold
     - -0.041
     - -0.115
     - 0.039
     - -0.15
     - 0.16
   * - ff_cold
     - 0.042
     - -0.118
     - 0.191
     - -0.32
     - 0.30
   * - ff_hot
     - 0.018
     - -0.184
     - 0.205
     - -0.40
     - 0.37

Loading ONE raises the trip and loading ZERO lowers it, by 0.15 to 0.40 of
V_CS per fF. The 0.035 fF by which ZERO carries more wiring than ONE is worth
about 0.01 of V_CS, and the 0.1 fF limit of ``make balance`` is worth 0.04 at
ff_hot. A trim of 0.5 fF would move ss_cold by about half as much as either ff
corner, so one that centred ss_cold would push ff_cold past its present worst.

4.5 Energy and timing
~~~~~~~~~~~~~~~~~~~~~

``benches/sense.sp`` drives the extracted amplifier from ideal sources, with
V_REF at 0.1·VDD and V_IN at 0.1·VDD for a 1 and at 0 V for a 0. SAEB falls at
1, 9, 17 and 1025 ns and stays low for 4.5 ns each time: a read of 0 that sets
the latch, a read of 1, a read of 0, and a read of 1 after 1 us with SAEB
high. DOUT carries 10 fF. The energy of a read is VDD times the charge drawn
from VDD over the whole cycle, decision and reset, plus VDD times the charge
that SAEB takes on its rising edge, less the energy of the output latch. That
is measured on a replica of ``latch`` on its own supply, driven by copies of
ONEB and ZEROB. energy_fj is the largest of the three reads. The table below
was printed by ``signoff sim signoff/csrom.toml sense --corner C --samples
0`` on the landed layout. The row sense_energy runs the bench at tt in CI, and
the rows sense_delay, sense_delay_slow and sense_standby hold dout_ns at tt and
ss_cold and idd_na at ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - energy_fj, the largest read (fJ)
     - 111.1
     - 78.0
     - 149.5
   * - read of 1, read of 0, read after standby (fJ)
     - 109.5, 110.5, 111.1
     - 76.7, 77.6, 78.0
     - 147.9, 149.5, 149.3
   * - output latch, read of 1 and of 0 (fJ)
     - 55.1, 21.7
     - 44.2, 17.1
     - 67.4, 28.1
   * - SAEB to DOUT at half the supply, slowest read (ns)
     - 1.096
     - 1.846
     - 0.750
   * - SAEB to DONE, slowest read (ns)
     - 0.772
     - 1.399
     - 0.503
   * - VDD current with SAEB high, settled (nA)
     - 0.64
     - 0.56
     - 0.95
   * - VDD current with SAEB low, settled (nA)
     - 4.7
     - 5.0
     - 7.3
   * - data read right
     - yes
     - yes
     - yes

SAEB to DOUT is within 1.2 ns at tt and 2.5 ns at ss_cold, and the current with
SAEB high is within 5 nA at ff_hot. DOUT crosses 0.2 to 0.4 ns after DONE, so
SAE must still not end on DONE alone, and the phase generator has to add at
least the latch's two gate delays. The read of 1 is the slowest, because the
latch sets through three gates and resets through two.

The energy is 111.1 fJ per decision at tt against the budget of 90 fJ, so the
row sense_energy stands in ``signoff/pending``. It is less than half of the
first amplifier's 260 fJ without its latch. Eight amplifiers take 889 fJ per
read at tt, against 720 fJ in the budget of architecture 5.3. By the crossing
formula of that section, (8·E_SA + 63 + D)/4.47 rows with D of 55 to 80 fJ,
the two macros would cost the same at about 225 to 231 rows with this
amplifier, against about 190 at 90 fJ and about 500 with the first amplifier.

The drawn wiring takes 44 fJ of the 111. The same bench on a copy of the
extracted netlist with every wiring capacitor removed (a scratch run) gave
67.2 fJ, and removing the wiring of one group of nets at a time saved the
amounts listed below.

.. list-table::
   :header-rows: 1

   * - nets
     - wiring (fF)
     - saved (fJ)
   * - ZERO and ONE
     - 2.55 and 2.51
     - 12.4
   * - ZEROB and ONEB
     - 1.58 and 1.55
     - 8.7
   * - SAEB
     - 2.31
     - 8.5
   * - T
     - 4.33
     - 6.0
   * - XA and XB
     - 2.26 and 2.17
     - 3.9
   * - V_IN and V_REF, by their coupling to T and XA
     - 6.71 and 2.16
     - 3.9
   * - DONE
     - 0.57
     - 3.1

The parts that cannot shrink without giving up the offset row or the delay
take most of the rest. The quad is fixed by the offset row, the cross-coupled
PMOS at half the width doubled the sigma, and a tail of 1.2 um instead of 1.5
saved 2.4 fJ but slowed DOUT to 1.149 ns at tt. To reach 90 fJ the wiring would
have to fall to about half, or the inverters and NAND would have to leave the
outputs, which costs each read about 4.5 fF of ZEROB or ONEB with their fan-out.
The attempts are listed below.

.. list-table::
   :header-rows: 1

   * - attempt
     - energy_fj at tt (fJ)
     - outcome
   * - the first drawing of this circuit, with ZEROB and ONEB on met1 tracks
       over the first row and the latch beside the inverters
     - 117.0
     - offset met, delay 1.097 ns
   * - the latch half turned on top of the inverters and DONE on a pin over
       its NAND (landed)
     - 111.1
     - offset met, worst 0.290, delay 1.096 ns
   * - resets and gate contacts on the inner side of each column
     - 108.8
     - worst offset 0.380 at tt, not kept

Magic gives T 2.59 um2 of junction where the drawing has 1.47 um2. One
shorted dummy of the matched pair carries the whole drawn area of T as its
source, and every other terminal on T carries its own share as well. At zero
bias this is about 2.2 fF more than drawn, and it is in both the bench and the
count below. In a scratch copy of the extracted netlist with that dummy's
source cut to its own share, energy_fj fell from 111.1 to 108.3 fJ.

4.6 Node-charge count
~~~~~~~~~~~~~~~~~~~~~

The energy was compared once with a node-charge count at tt and 1.8 V. The
capacitance of each node is its wiring in the extracted netlist, its gates at
8.4 fF/um2, and its junctions from the extracted ad and pd at the kit's
zero-bias values (NMOS 1.350 fF/um2, 0.0367 fF/um and 0.238 fF/um at the gate
edge, PMOS 0.741 fF/um2, 0.0993 fF/um and 0.240 fF/um, from the model cards in
``models_fet.spice`` scaled by ``parameters_fet_tt.spice``). Each node's rise
was read from the tt waveforms of the bench's deck, rerun with its node
voltages written out, and limited to the rails. A node draws C times its rise
times VDD, and SAEB draws C_SAEB·VDD². The count for the read of 1 is listed
below.

.. list-table::
   :header-rows: 1

   * - node
     - C (fF)
     - rise (V)
     - energy (fJ)
   * - T
     - 10.54
     - 0.86
     - 16.4
   * - XA
     - 3.71
     - 0.92
     - 6.2
   * - XB
     - 3.62
     - 0.91
     - 5.9
   * - ZERO, the loser
     - 7.90
     - 0.48
     - 6.8
   * - ONE, the winner
     - 7.86
     - 1.80
     - 25.5
   * - ZEROB
     - 4.98
     - 0.07
     - 0.6
   * - ONEB with the latch's input
     - 4.95
     - 1.80
     - 16.0
   * - DONE
     - 1.21
     - 1.80
     - 3.9
   * - NAND internal node
     - 0.46
     - 0.10
     - 0.1
   * - SAEB
     - 6.52
     - 1.80
     - 21.1
   * - total
     -
     -
     - 102.6

The same count gives 105.7 fJ for the read of 0. Measured over counted is 1.07
and 1.05. The count leaves out the current through the cross-coupled pairs
while both outputs rise together, the crossover current of the gates, and the
overlap capacitance of the model cards, which would add about 10 fJ, and it
overstates the junctions at zero bias. Capacitance whose other plate is VDD
draws its charge when its node falls, so the count puts about 21 fJ in the
decision that the simulation draws at the reset, but the totals agree.

5. Read path
------------

5.1 Circuit and floor plan
~~~~~~~~~~~~~~~~~~~~~~~~~~

Three rows stand on top of the array and share its column pitch, each drawn
for any number of groups. Every device of their chains is 0.42 um wide, one
per cell column, with its licons in a single column under horizontal gate
lines that run across all groups. Two neighbouring columns
share the contact row between their gates. Where a gate line passes a column
whose diffusion ends next to it, the gap from the contact to the gate grows
from 0.055 to 0.115 um, so that the diffusion end keeps the 0.075 um
poly-to-diffusion space. The gate lines end in met1 pads left of the first
group, and a p-tap run along the bottom of each row ties the bodies to VSS
through the straps' met1 strips. The rows are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - devices per group
     - gate lines
   * - ``precharge_row``
     - a pulldown from each bitline to VSS, and once per macro a
       ``pfet_01v8`` of 1.5 / 0.25 um from VDDCS to the dummy bitline in an
       n-well tied to VDDCS
     - PD0 to PD3, and PCHB on the right
   * - ``column_mux``
     - a pass gate from each bitline to the group's V_IN
     - Y0 to Y3
   * - ``column_mux_tg``
     - the same NMOS, and a ``pfet_01v8`` of 0.42 / 0.25 um in parallel with
       each in an n-well on VDD, for the reference macro
     - Y0 to Y3 and YB0 to YB3
   * - ``share_row``
     - the share switch, two fingers under CS from V_IN to V_REF, a dummy
       under CSB with both terminals on V_IN and one with both on V_REF, and
       the V_IN reset to VSS under PCH
     - CSB, CS, CSB, PCH

Column j's pulldown sits under PDj, so only the selected column's pulldowns
are released and its line alone toggles. V_IN leaves the mux up column 0's
met1 track, which its bitline has left by then, and V_REF leaves each group
up column 3's track to a met2 rail above the share row, which meets the
dummy bitline. Every PMOS is 0.25 um long, so the standby rule of
architecture 5.4 holds for the rows as well. The rows of the 8-group macro
measure 93.9, 89.1, 108.4 and 196.0 um2 (``precharge_row``,
``column_mux``, ``share_row``, ``column_mux_tg``) in the ``signoff run`` of
this landing.

The cell ``read_slice`` holds one group of 32 rows by 4 bitlines with its
strap, programmed from ``rom/tile_32x4.hex``, the dummy bitline, the three
rows for one group and ``sense_amp`` with its latch on top. Beside the rows,
seven replicas of P4 sit on V_REF, with their sources and drains on the ports
TR and XR, which the bench drives from copies of the amplifier's T and XB,
so that V_REF carries eight P4 gates kicked as by eight amplifiers. V_REF
runs from the rail up the left of the amplifier into its V_REF bus, and V_IN
on met2 from column 0's track into the amplifier's V_IN line. Both are ports
labelled in the top cell. The slice measures 884.8 um2, and it passes DRC,
LVS and extraction in ``signoff run`` with the rows.

5.2 Share switch and its dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When CS falls, each switch leaves its channel charge on its two terminals,
and a dummy that turns on as CSB rises takes charge back from its own node.
With dummies of half the switch (the switch 0.84 / 0.15 um, each dummy 0.42 /
0.15 um) V_REF ended 7.3 mV above V_IN at tt, 3.4 mV at ss_cold and 12.9 mV
at ff_hot in the read bench of section 5.3, run on a scratch copy so built.
The eight switches share V_REF, so each one sees the smaller node on that
side and leaves about 0.55 of its charge on V_IN. The lengths therefore share
out the dummies' charge in that ratio at the least length for the V_REF
dummy. The switch is 0.175 um long, the V_IN dummy 0.195 um and the V_REF
dummy 0.15 um, all 0.42 um wide, and the fault ``share_dummies_half_width``
puts all three back at 0.15 um and must fail the row ``read_path_share``.

The residue depends on the edges. In a scratch deck of one read of the
extracted slice at tt, with the bench's lumped groups, V_REF ended 0.6 mV
below V_IN with the two edges together, 18.5 mV below with CSB rising 20 ps
before CS falls, and 4.2 or 2.0 mV above with CSB 20 or 40 ps late. With both
edges 100 ps long it ended 3.5 mV above. The phase generator must therefore
never let CSB rise before CS has fallen. An inverter from CS to CSB gives
that order.

The first precharge device of 0.84 / 0.25 um recharged V_REF to only 1.42 V
and 1.39 V of the 1.62 V supply at ss_cold in the bench's 2.1 ns of
precharge (a scratch copy of the ss_cold run), and V_CS fell to 0.183 V. At 1.5 um V_REF reaches the supply, and
PCHB takes 8.5 fJ per read at tt instead of 5.2.

5.3 Read bench and results
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/read_path.sp`` drives the extracted slice through three reads from
ideal pulses with 50 ps edges, one every 7 ns from 1 ns: a 1 on BL2 at row 1,
a 0 on BL0 at row 5 and a 1 on BL3 at row 2. The column select changes while
PCH is high and stays on through the next precharge. Each read releases the
selected column's pulldown and the V_IN reset 0.3 ns into the cycle, shares
for 0.5 ns, raises the word line for 1.5 ns and holds SAEB low for 2.5 ns,
wider than the architecture's 1.0 ns so that DOUT settles at ss_cold. The
other seven groups are lumped, as in the offset bench, from kit devices of
the rows' sizes and capacitors taken from the extracted array, amplifier,
rows and slice, each named in the deck. They have their own control sources
and supply, so that VDD, VDDCS and the control sources of the slice carry
its own charge alone. The table below was printed by ``signoff run
signoff/csrom.toml`` in the run of this landing (the same as ``signoff sim
signoff/csrom.toml read_path --corner C --samples 0``). The rows
``read_path_vcs``, ``read_path_share`` and ``read_path_errors`` hold the
first three figures at all three corners.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - V_CS on V_IN when SAEB starts to fall in the read of 1 (V)
     - 0.248
     - 0.224
     - 0.268
   * - V_REF less V_IN after the share, read of 0 and read of 1 (mV)
     - -3.7, -3.0
     - -6.4, -4.9
     - +0.2, +0.5
   * - reads wrong (of three)
     - 0
     - 0
     - 0
   * - V_IN of the 0 when SAEB falls, over V_CS
     - -0.034
     - -0.031
     - -0.037
   * - capacitance that shares, c_share_ff (fF)
     - 46.22
     - 46.69
     - 45.18
   * - energy from VDDCS, read of 0 and read of 1 (fJ)
     - 179.3, 185.0
     - 146.9, 151.4
     - 211.8, 219.0
   * - energy from VDD, read of 0 and read of 1 (fJ)
     - 113.1, 144.5
     - 80.6, 105.7
     - 151.7, 189.0
   * - VDDCS energy of the read of 1 over M·C·V_CS·VDD
     - 1.121
     - 1.118
     - 1.140

V_CS lies within 0.15 to 0.30 V and V_REF within 6.4 mV of V_IN at all three
corners, and every read is right. The energy from VDD is the amplifier's and
its latch's, without the SAEB charge, which the SAEB source pays.

When SAEB falls, T kicks both shared nodes. In a scratch copy of the tt run,
V_REF rose by 104 mV in the first 0.3 ns of the read of 1, and V_IN by 0.526
of that in the read of 1 and 0.581 in the read of 0, where the offset bench's
lumped path gives 0.504 to 0.510 (section 4.2). Because the trip lies at
V_IN = V_REF/2, the larger share moves the effective trip down by about 0.01
to 0.035 of V_CS against the offset bench's. The offset row is measured with
that bench, so this stands in ``signoff/pending`` as a known weakness.

5.4 Capacitance that shares and the VDDCS energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first read the bench drives 2 uA into V_IN for 0.5 ns of evaluate,
while the cell stores 1, the pulldown is off, the column select is on and
the share switch is open (design review DR5). c_share_ff is the charge
delivered over the rise of V_IN, 46.2 fF at tt. It holds the bitline with
its mux and sense load, and the stored 1's channel and floating source,
which the share itself does not see. A hand count gives 43.2 fF: the array's
interior bitline of 14.2 fF (section 3.2), 0.9 fF of bitline wiring in the
rows, the amplifier's own 23.1 fF (section 4.2), 1.9 fF of V_IN wiring in
the slice, and about 3.1 fF of mux, reset, switch and dummy devices and the
selected cell's channel at 8.4 fF/um2 and the junction values of section
4.6.

The post script ``benches/read_path.py`` divides the VDDCS energy of the read
of 1 by M·C·V_CS·VDD from ``kimlo/analysis.py``, with M = 8, C = c_share_ff
and V_CS the V_IN at the end of the share, and prints vddcs_hand_ratio. The
energy exceeds the hand value by 12 to 14 %. V_IN starts the share 16 mV
below VSS at tt (a scratch copy of the tt run), because the falling PCH and
PD couple into it and its bitline once their resets are off, which accounts
for about 7 %. The V_REF dummies take their channel charge from V_REF as CSB
rises, and VDDCS pays it back in precharge, about 4 %. The lumped groups follow the slice's devices
but carry their own estimates, so the figure also holds their error. The
locked row ``bitline_energy_hand`` (0.8 to 1.2) will hold the same ratio on
the macro in the energy bench.

5.5 Control lines
~~~~~~~~~~~~~~~~~

The bench also prints the energy that each control source of the slice puts
into its line on the rising edge in the read of 1, VDD times that charge.
The table below gives them at tt from the same run, and the projection for
the 8-group macro. The projection takes eight times the slice's gate part
(its figure less its wiring in the extracted slice times VDD squared) and
adds the wiring of the line in the extracted 8-group row, with nothing for
the route from the phase generator. It is a hand projection, not a run.

.. list-table::
   :header-rows: 1

   * - line
     - slice, tt (fJ)
     - wiring in the slice (fF)
     - wiring in the 8-group row (fF)
     - macro, projected (fJ)
   * - PDj, the released column
     - 4.24
     - 0.72
     - 4.2
     - 29
   * - Yj, the new column
     - 4.06
     - 0.70
     - 4.0
     - 27
   * - CS
     - 6.88
     - 0.62
     - 3.9
     - 52
   * - CSB
     - 7.12
     - 1.22
     - 8.2
     - 52
   * - PCH
     - 3.71
     - 0.62
     - 3.7
     - 26
   * - PCHB, one device in the macro
     - 8.48
     - 0.28
     - 0.28
     - 8.5
   * - word line, one group's cells
     - 8.45
     -
     -
     -
   * - SAEB, one amplifier
     - 19.57
     -
     -
     -

The lines that only the CS-ROM switches (PD, CS, CSB, PCH and PCHB) come to
about 167 fJ per read in the macro, against the 75 to 100 fJ of bitline
precharge control and the 200 fJ of phase generator and share, mux and
enable lines in the hand budget of architecture 5.3. The SAEB charge is
part of the amplifier's 111 fJ of section 4.5, and the word line is shared
with the reference.

5.6 Balance of the shared nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

V_CS is 0.248 V at tt where K/(M+K)·VDD is 0.200 V, because V_REF carries
more than K·C_I. The charge that VDDCS restores, 185.0 fJ over VDD at tt, less
the dummies' share of section 5.4, over the fall of V_REF from VDD to V_CS,
puts the whole V_REF node near 63 fF against 46 fF for one V_IN with its
bitline. Eight share switches and their V_REF dummies put about 10 fF on
V_REF against 1.2 fF on each V_IN, and V_REF's wiring in the slice (its
route round the amplifier and the replicas) and the lumped groups' rail and
amplifier wiring add about 29 fF. V_CS keeps 32 mV from the top of the
window at ff_hot. The macro's floor plan sets V_REF's wiring, so the balance
is settled there, by shorter wiring or by balance loads on V_IN. Balanced
with loads, the share would hold about 66 fF per node at V_CS = 0.20 V, and
the bitline term would rise from 165 to about 190 fJ by the hand formula.

6. Read energy against the reference
------------------------------------

This section redoes the budget of architecture 5.3 from the figures
measured so far: the sense amplifier's energy per decision (section 4.5, node
charges in section 4.6), the read path's VDDCS energy (section 5.3), the
control lines (section 5.5) and the row path (section 7.4). The parts that
are not drawn keep the hand values of the architecture's table. The table
below lists the energy per read at tt by part, with half-ones data for the
reference.

.. list-table::
   :header-rows: 1

   * - part
     - CS-ROM (fJ)
     - reference (fJ)
     - source
   * - bitlines and balance loads
     - 185
     - 201
     - read bench (section 5.3); reference 4 x 15.5 fF x 1.8 V x 1.8 V, the
       array's bitline with its row wiring, computed
   * - sense amplifiers
     - 889
     - 20
     - 8 x 111.1 fJ (section 4.5); reference hand value
   * - lines only one macro switches
     - 167
     - 103
     - section 5.5; reference 60 fJ of precharge gates (hand) and YB at 8
       PMOS gates of 1.1 fF and 4.5 fF of wiring in the extracted
       ``column_mux_tg``
   * - column selects Y
     - 27
     - 27
     - section 5.5
   * - output latches
     - 307
     - 307
     - 8 x 38.4 fJ, the mean of a set and a reset of ``latch`` with 10 fF on
       DOUT (section 4.5)
   * - word line, row decoder and drivers
     - 394
     - 394
     - the mean of the low and high runs of the row-path bench (section
       7.4), the same in both macros
   * - predecoder lines
     - 205
     - 205
     - the conventional predecoder in the same runs, in both macros; the
       CRP of section 8 takes more energy at 32 rows, so it is not counted
   * - address register and clock
     - 748
     - 748
     - the same runs
   * - phase generator's own gates
     - 100
     - 100
     - hand, the same generator in both
   * - total
     - 3,022
     - 2,105
     -

The projected ratio is 1.44 against the specification's 0.60, down from 1.87
with the architecture's hand values for the row path, because the row path
that both macros share now counts 1,347 fJ against the 210 fJ of the hand
values on the CS-ROM's side. With the
amplifiers taking nothing it would still be 1.01, because the CS-ROM's
bitline term and the control lines that only it switches (352 fJ) exceed the
reference's bitline recharge and its own lines (304 fJ). The parts that both
macros share come to 1,781 fJ on the CS-ROM's side, above 0.60 of the
reference's whole 2,105 fJ (1,263 fJ), so at 32 rows no part of the CS-ROM
can shrink far enough. The row therefore goes the out-of-reach way of
architecture 5.3 and design review DR30, with three attempts on the energy
bench and the best figure printed. The amplifiers would have to take less
than nothing for the ratio to reach even 1.0.

The reference's bitline term grows by about 5.7 fJ per row (4 x 0.44 fF x
1.8 V x 1.8 V) and the CS-ROM's by about 1.8 fJ (8 x 0.44 fF x 0.248 V x 1.8
V, times the 1.12 of section 5.4). The CS-ROM's excess of 917 fJ at 32
rows would close at about 270 rows by this hand projection, against about
225 to 231 rows in section 4.5, which took the architecture's hand values for
the read path. The shared row path does not move the crossing, which only the
parts that differ set, but it lowers the ratio at every size. The excess grew
from 877 fJ because the CRP's hand saving of 40 fJ is no longer counted.

7. Row path
-----------

7.1 Circuit and floor plan
~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell ``row_path`` carries a read from the address pins to the word lines
of ``rom_array_32x32``. The address register captures A[6:0] at the rising
edge of CLK, the predecoder turns A[3:2] into PA0 to PA3 and A[6:4] into PB0
to PB7, the row decoder takes one NAND of PA[r mod 4] and PB[r div 4] for
each word line r, and the driver stripe raises the decoded word line while
WLE is high. The parts are listed below, with the areas of the ``signoff
run`` of this landing.

.. list-table::
   :header-rows: 1

   * - cell
     - circuit
     - area (um2)
   * - ``address_register``
     - seven static master-slave flip-flops in two gate rows about a shared
       VSS rail; each master is a transmission gate with a keeper, each
       slave a set-reset pair on NMOS pull-downs with a CLK footer, and Q
       and QB have two-finger output inverters; one two-finger inverter
       drives CKB, which only the masters take
     - 323.0
   * - ``predecoder``
     - a NAND2 and a two-finger inverter for each PA line, a three-input
       NAND and a two-finger inverter for each PB line, in two gate rows
     - 212.1
   * - ``row_decoder``
     - 32 minimum NAND2 in eight rows of four, one row for each PB group
     - 242.6
   * - ``wordline_driver``
     - for each group a two-finger NAND of PB and WLE (``wordline_gate``)
       onto the met1 bus WLEB, an eight-finger inverter (``wordline_group``)
       onto the bus WLEN, and four line cells (``wordline_cell``), each
       pulling its word line up to WLEN through eight PMOS fingers gated by
       its DB line and down through an NMOS gated by WLEB and one gated by DB
     - 769.1
   * - ``row_path``
     - the four parts and the array, with two routing channels and the
       word-line jogs
     - 3,805.3

A gate row is 2.62 um high, so one row of the decoder and of the drivers
serves the four word lines of a PB group and stands in a slot of four
word-line pitches (2.76 um). The rows are not mirrored, and the 0.14 um
between them holds nothing. In each decoder row the NAND of PA3 stands
leftmost and that of PA0 rightmost, and in each driver row the line cell of
PA0 stands leftmost, so the four DB lines run on met2 from one stripe to the
other without crossing. Each word line leaves its line cell on met3 at a
level of its own and steps down to met2 and onto the array's contact of its
row between the stripe and the array. PA and PB reach the decoder on met3
columns from a channel above the predecoder, and the register's outputs
reach the predecoder through a channel of their own. In each channel a net
has a met2 track of its own, and a net whose column from below stands within
0.63 um of another's column from above takes the lower track.

Only the selected group's WLEB and WLEN move in a read, and only the
selected word line's PMOS sees WLEN rise. In standby WLEN is low and WLE is
low, so no line-cell PMOS has a drain-source voltage, and the group
inverter's PMOS, which is off with the full supply across it, is 0.25 um long
like every PMOS of the path. Each part has its own supply port (VDDR, VDDP,
VDDD, VDDW) so that the bench can split the energy, and the decoder and
driver stripes stand 1.40 um apart so that their n-wells keep the well
spacing. The macro joins the four supplies to VDD.

7.2 Decode check
~~~~~~~~~~~~~~~~

``benches/row_path.py`` is a command bench of ``signoff``. It writes an
ngspice deck around the extracted ``row_path``, runs it, and fails on a
missing or empty netlist or header, a port list that differs from the cell's,
any ngspice error and any measurement line that it cannot read. The
stimulus has a 4 ns period at tt and ff: CLK rises at the start of each cycle,
WLE rises 1.2 ns later for 1.5 ns, and the address changes 3.0 ns into the
cycle. At ss every time of the cycle is stretched by 2.2, the factor that
architecture 5.5 takes for the access-time chain there, because the phase
generator's delay stages slow with the logic. With the tt schedule at
ss_cold, the row path of the second attempt (section 7.6) read every one of
the 16 reads of each run wrong, because WLE rose 1.2 ns after CLK while its
row decode took about 1.4 ns at tt alone. This landing's row path, run the
same way (scratch), read no word line wrong, but in one read the addressed
line did not reach 90 % within its cycle.

Each run reads its words after one warm-up word and then stops the clock for
20 ns. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - run
     - reads
     - order
     - row in CI
   * - ``low``
     - 16
     - rows 0 to 15 once each, in a fixed pseudo-random order in which every
       step changes both A[3:2] and A[6:4], so every PA and PB line of the
       half changes
     - ``row_path_decode_low`` and ``access_time_row_path_low`` at tt
   * - ``high``
     - 16
     - rows 16 to 31 in the same way
     - ``row_path_decode_high`` and ``access_time_row_path_high`` at tt
   * - ``walk``
     - 32
     - words 0 to 31 in turn, the client's coefficient walk, so A[1:0]
       changes every read and the row every fourth read
     - none

On every read the addressed word line must rise above VDD/2 and every other
must stay below 0.1·VDD over the whole cycle, and decode_errors counts the
pairs of read and word line that break this. A delay whose word line never
reaches its level is left unprinted, so that a row on it fails as
unmeasured, while decode_errors still counts the wrong lines. The two halves
cover all 32 rows and keep each run near a CPU-minute, which one run of 32
reads would not. The planted fault ``pb_lines_swapped`` hands row groups 2
and 3 each other's PB line in both stripes, so LVS still matches. Its copy
passed DRC and LVS in a trial run, and ``row_path_low`` counted 16 wrong
pairs of 16 reads at tt. In the clean-clone CI run of this landing the
fault was caught by ``row_path_decode_low`` (16 against at most 0).

7.3 Timing
~~~~~~~~~~

The table below lists the delays of the low and high runs of ``signoff sim
signoff/csrom.toml row_path_low row_path_high --corner C --samples 0`` on
this landing's extraction, the worse of the two runs at each corner. The
extraction carries no resistance (``parasitics = "c"``, the default), so
these are at the word line's port, where the line leaves the driver. The
far end was timed on a resistance-extracted copy of the stripes and the array
with PA and PB held, so that the decode stood before WLE rose (a scratch run,
not committed). Its word lines measure about 8.8 kOhm from port to far end,
and the far end lies 0.13 to 0.15 ns behind the port at 90 %.

.. list-table::
   :header-rows: 1

   * - figure (ns)
     - tt
     - ss_cold
     - ff_hot
   * - CLK to the addressed word line at 90 %, port (decode_ns)
     - 2.04
     - 3.84
     - 1.81
   * - WLE to the word line at 90 %, port (wl_rise_ns)
     - 0.84
     - 1.20
     - 0.61
   * - WLE falling to the word line at 10 %, port (wl_fall_ns)
     - 0.78
     - 1.23
     - 0.57
   * - WLE to the word line at 90 %, decode settled, port / far end
     - 0.89 / 1.03
     - 1.29 / 1.43
     - 0.71 / 0.85
   * - WLE falling to the word line at 10 %, decode settled, port / far end
     - 0.87 / 0.96
     - 1.32 / 1.41
     - 0.65 / 0.76
   * - CLK to the addressed word line at 90 %, far end (decode_ns plus
       the far end's lag at 90 %)
     - 2.18
     - 3.97
     - 1.96

The settled rows come from the resistance-extracted runs, which hold no
register or predecoder, so their fall differs from the bench's, whose
extraction carries the word line's capacitance without its resistance.

Architecture 5.5 leaves the row decode 1.0 ns from CLK at tt (0.5 ns of
register and column decode and the 0.5 ns share that it overlaps) before WLE
rises after a gap, and the evaluate phase 1.5 ns. In a probe of the low
run's first read at tt (row 9, scratch), QB4 crossed VDD/2 0.49 ns and Q4
0.60 ns after CLK, PA1 0.81 ns, PB2 0.97 ns and DB9 1.21 ns after it, as WLE
rose, so the row decode takes about 1.2 ns against 1.0 ns. The register and
the predecoder take 0.6 and 0.4 ns of it. The driver takes 0.89 to 1.03 ns to bring the word line to 90 %
against the third of the evaluate phase (0.5 ns) that the project's row
``access_time_row_path_low`` and ``_high`` allow, so CLK to 90 % at the port
is 2.01 and 2.04 ns at tt against 1.7 ns, and the rows stand in
``signoff/pending`` as misses. A cell that stores 0 starts to discharge its
bitline while its word line is still rising, so the evaluate phase must
cover the rise as well as the discharge. The rise is set by the two PMOS in
series (the group inverter's and the line cell's, each 3.36 / 0.25 um)
charging about 29 fF of word line and 18 fF of WLEN bus. Twelve fingers in
the inverter, in the line cells or in both moved the far end's rise by 0.06
ns at most and slowed its fall by up to 0.2 ns in scratch runs, because the
larger gate load slows WLEB and WLEN. A single PMOS from VDD in each line cell, with its
own gate decode, would about halve the pull-up resistance.

The rise was compared once with a hand RC estimate at tt (scratch decks, not
committed). Single-device runs with the kit's models gave an I_dsat of 184.9
uA for an NMOS of 0.42 / 0.15 um and 41.95 uA for a PMOS finger of 0.42 /
0.25 um, so R_eq = 3/4·VDD/I_dsat is 7.30 kOhm for the group gate's pull-down
(its two series pairs in parallel) and 4.02 kOhm for each of the eight-finger
group inverter and line PMOS. The word line holds 28.7 fF (WL0), of which the
array's poly carries 19.9 fF behind 8.8 to 9.0 kOhm (48.2 ohm per square,
0.15 um by about 28 um), and WLEN holds 18.3 fF. WLEB was taken as 0.69·R·C,
and WLEN with the word line as a two-node ladder, whose time constant is 305
ps at the port and 392 ps at the far end with half the poly's RC. The hand
figures from WLE at 50 % are listed below against the resistance-extracted
runs of the table above.

.. list-table::
   :header-rows: 1

   * - edge (ns from WLE at 50 %)
     - hand
     - simulated
     - hand / simulated
   * - WLEB at 50 %
     - 0.129
     - 0.124
     - 1.04
   * - WLEN at 50 %
     - 0.260
     - 0.290
     - 0.90
   * - word line at 90 %, port
     - 0.831
     - 0.891
     - 0.93
   * - word line at 90 %, far end
     - 1.033
     - 1.031
     - 1.00
   * - word line falling to 10 %, port
     - 0.768
     - 0.866
     - 0.89
   * - word line falling to 10 %, far end
     - 0.969
     - 0.961
     - 1.01

The fall takes WLEB rising through the gate's two WLE PMOS fingers (16.1 kOhm
into 25.6 fF, 0.285 ns to 50 %) and then the word line discharging through
the line cell's WLEB NMOS alone. Taking the three resistances simply in
series into the word line's capacitance would overstate the rise by 14 to 18
%, because WLEN has charged part of the way before the line PMOS conducts.

7.4 Energy per read
~~~~~~~~~~~~~~~~~~~

The table below lists the energy per read at tt of each part, from the runs
of ``signoff sim signoff/csrom.toml row_path_low row_path_high row_path_walk
--corner tt --samples 0`` on this landing's extraction. The supplies are
charged as the integral of their voltage times their current. The bench's
inputs are ideal sources, which would get back the charge of a line as it
falls, so each input is charged instead with the charge that it draws while
it rises, at VDD, as the CMOS gate that drives it in the macro would draw it.
The register's figure holds CLK and A0 to A6 so charged, and the drivers'
figure holds WLE.

.. list-table::
   :header-rows: 1

   * - part (fJ per read)
     - low
     - high
     - walk
     - hand budget
   * - address register and clock (VDDR, CLK, A0 to A6)
     - 723.6
     - 773.1
     - 448.1
     - 60
   * - predecoder (VDDP)
     - 192.8
     - 216.6
     - 36.4
     - 100 (conventional)
   * - row decoder (VDDD)
     - 51.6
     - 49.5
     - 13.2
     - 90 for decoder, drivers and word line
   * - drivers and word line (VDDW, WLE)
     - 342.5
     - 343.5
     - 338.2
     -
   * - total
     - 1,310.5
     - 1,382.8
     - 835.9
     - 250

The low and high runs change every PA and PB line and on average 4.1 and 4.4
of the seven address bits a read, so the register and the predecoder take
most. On the walk 2.0 bits change a read and the row every fourth read, so
the drivers and the word line, which move on every read, take nearly as much
as the register. On the random orders every part is above its hand budget,
and the row path alone
takes 836 to 1,383 fJ a read against the 250 fJ of the architecture's table.

The register dominates on every order. Its clock moves on every cycle
whatever the data: the CLK input holds 44.6 fF, about 145 fJ at its driver,
and the CKB wire 19.5 fF, about 63 fJ. On the register alone with 8 fF on
each output at tt it took 87.9 fJ a cycle with D held and 850.9 fJ with every
D toggling, the CLK input's own charge left out, so each toggling bit costs
about 109 fJ in the slave's write against its keepers, the output inverters
and the Q and QB lines. The walk's 448 fJ is about 145 fJ of CLK, 78 fJ of
the idle cycle and two toggling bits. What would shrink it is a register of
level latches open while CLK is low, with the address held by the client
through the read, which would clock half the devices, and shorter Q and QB
lines into the predecoder, which the channel between them now sets at 8 to
11 fF of wiring. On the random orders the predecoder's PB NAND3 and output
inverters and the PA and PB lines (11 to 13 fF of wiring each, and 5 to 8
gate inputs) follow. Section 8 shows that recycling their charge costs more
than it returns at 32 rows.

The drivers' figure on the walk was compared once with a node-charge count
at tt, by the method of section 4.6 (scratch, not committed). Only WL0 to WL7
rise in the walk, each on four reads in turn, so the count takes the mean of
their word lines, and the selected group's WLEB and WLEN move on every read.
WLEB draws its charge from VDDW as WLE falls, and WLEN and the word line as
they rise. The count is listed below.

.. list-table::
   :header-rows: 1

   * - node
     - C (fF)
     - rise (V)
     - energy (fJ)
   * - WLE line, at its driver
     - 31.19
     - 1.80
     - 101.1
   * - WLEB of the selected group
     - 25.58
     - 1.80
     - 82.9
   * - WLEN of the selected group
     - 18.32
     - 1.80
     - 59.4
   * - the selected word line, mean of WL0 to WL7
     - 27.64
     - 1.80
     - 89.6
   * - the group gate's inner nodes
     - 0.93
     - about 1.1 on 2 of 32 reads
     - 0.1
   * - total
     -
     -
     - 333.1

Measured over counted is 338.2 / 333.1 = 1.02. The count leaves out the
inversion charge of the selected line's eight PMOS fingers (about 12.8 fJ by a
gate-charge run), the coupling between nodes that swing against each other
(about 4.7 fJ) and the crossover current while WLEB rises slowly at WLE's
fall (about 21 fJ), and it overstates the junctions at zero bias and the PMOS
gates, which the kit's models put at 75 % of 8.4 fF/um2. Before this count the
bench charged the inputs as the integral of their voltage times their
current, which gave 8.1 fJ for WLE where its driver draws 101 fJ, and most of
the 8.1 fJ was the integration error of a 100 ps step on a fast edge. The
bench was changed to the charge drawn while rising for that reason.

7.5 Standby current
~~~~~~~~~~~~~~~~~~~

The bench takes the supply current averaged over the last 2 ns of 20 ns of
standby, with the clock stopped low after the last read, so that every latch
holds a real state (design review DR10). At ff_hot (1.98 V, 85 C) the low and
high runs give 28.8 and 33.6 nA for the whole row path (register 7.6 and 7.5,
predecoder 3.5 and 4.0, decoder 10.2 and 14.5, drivers 7.6 and 7.6 nA), in
the runs of section 7.3. The current was still falling at the end of the
bench's standby. With the register of the second attempt (section 7.6) the
tt deck of the low run, rerun with 120 ns of standby (scratch), fell from
11.1 nA after 20 ns to 5.7 nA after 70 ns and 4.8 nA after 120 ns, and the
ff_hot deck fell from 25.4 nA to 16.4 and 14.5 nA, of which the drivers held
a steady 7.6 nA. The bench's figure is therefore an upper bound. Against the
specification's 1 uA for the whole macro the row path takes about 3 % at most.
At ss_cold and tt the register's own figure comes out slightly below zero
(-0.2 and -0.16 nA), because its supply still takes back charge at the end of
the standby, so no row is set on the per-part figures.

7.6 Attempts
~~~~~~~~~~~~

The table below lists the drawn attempts at the register and the group gate,
with the figures that decided each step, all at tt after extraction.

.. list-table::
   :header-rows: 1

   * - attempt
     - register, CLK to Q or QB (ns) and energy a cycle with D held (fJ)
     - WLE to the far end at 90 % and fall to 10 % (ns)
   * - first: CK and CKB buffered for each row, minimum NAND2 group gate
     - 0.56 to 0.84, 305
     - 1.21, 1.36
   * - second: every bit clocked from CLK, one CKB inverter
     - 0.33 to 0.62, 138
     - 1.21, 1.36
   * - third: two-finger group gate
     - 0.33 to 0.62, 138
     - 1.03, 0.96
   * - this landing: set-reset slave, two-finger CKB inverter
     - 0.34 to 0.58, 88
     - 1.03, 0.96

The register's figures come from its own bench with 8 fF on each output
(scratch decks), and the word line's from the resistance-extracted upper part
with the decode settled.

8. Charge-recycling predecoder
------------------------------

8.1 Line capacitance and allowance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each predecoder line of the crp bench drives its own copy of the extracted
``row_decoder``. The line capacitance C_L was taken as the charge that a
source draws over a 0.2 ns ramp of PA0 or PB0 from 0 to VDD, over VDD, with
PB1 high and the other lines low (scratch decks on this landing's
extraction, not committed). A quarter of C_L·VDD² is the switching that the
CRP's own devices may take for each change of a group, written below as the
capacitance that would switch it at VDD.

.. list-table::
   :header-rows: 1

   * - line
     - C_L at tt (fF)
     - C_L at ss_cold (fF)
     - C_L at ff_hot (fF)
     - allowance at ss_cold (fF)
   * - PA0, 8 NAND inputs
     - 18.3
     - 17.4
     - 19.1
     - 4.3
   * - PB0, 4 NAND inputs
     - 8.5
     - 8.1
     - 8.7
     - 2.0

In the row path the same lines also carry 11 to 13 fF of wiring through the
channel from the predecoder (section 7.4), and each PB line one group gate of
the drivers. The bench holds the decoder alone, which is the smaller load.

8.2 Conventional predecoder against C_L·VDD²
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crp bench reads words 16 to 47 of the client's walk, which changes the
PA line on 8 reads and the PB line on 2, and 32 fixed random rows, which
change PA on 27 reads and PB on 24. The table below compares the
conventional predecoder's supply energy per read at tt from ``signoff sim
signoff/csrom.toml crp --corner tt --samples 0`` on this landing's
extraction with the line term alone and with the NAND outputs added. The
NAND outputs were counted at about 3.5 fF for a PA gate and 4 fF for a PB
gate, from the gates of the two-finger inverter and the NAND's own drains at
the unit values of section 4.6, without their wiring.

.. list-table::
   :header-rows: 1

   * - sequence
     - lines, C_L·VDD² per change (fJ per read)
     - lines and NAND outputs (fJ per read)
     - measured (fJ per read)
   * - walk
     - 16.6
     - 20.2
     - 25.2
   * - random
     - 70.7
     - 90.0
     - 119.4

On the walk the predecoder takes 100.8 fJ for each of its 8 row changes,
against 59.4 fJ of C_L·VDD² for the PA lines and 6.9 fJ for the PB lines
(two changes in eight), 66.3 fJ in all. The measured energy is 1.25 and
1.33 times the count with the NAND outputs. The rest is the
wiring of the extracted predecoder, the inner nodes of the NAND2 and NAND3
gates, and the gates whose output starts to move while several address bits
change at once. The line term is about 60 to 65 % of the conventional
predecoder's energy, so a CRP that recycled exactly half of every line's
charge with no control at all would save at most 32.8 % on the walk and
29.6 % on the random sequence at every corner.

8.3 Circuit
~~~~~~~~~~~

``crp_predecoder`` keeps the conventional predecoder's decode and its PB
drivers, and gives each PA line a recycling driver ``crp_line``. The decode
is ``crp_decode``, the predecoder drawn without the 2-to-4 row's inverters,
whose NAND outputs DN0 to DN3 climb on met3 to a row of four line drivers
above the 2-to-4 row. The row is mirrored so that it shares the VDD rail,
and its VSS rail reaches the predecoder's shared VSS rail on met2 right of
the row. The cell is 318 um2.

Each ``crp_line`` drives its line L from DN through a two-finger inverter,
the same as the conventional predecoder's. A minimum inverter makes DNB from
DN, and a switch island of two gates lies between L and the group's BUSA.
Its NMOS pair (gates DN and DNB) joins a falling line to BUSA while DN is
high and DNB is still high, and its PMOS pair joins a rising line while DN is
low and DNB is still low. For the delay of that inverter the falling line's
charge flows through BUSA into the rising line while both drivers move them.
Every control node moves only when its line moves, so a group's control
moves only when its address bits change, and the PB group, whose bits did not
change, spends nothing.

The PB lines keep the conventional two-finger inverter. Section 8.4 shows
that a recycling driver switches more than twice a quarter of a PB line's
C_L·VDD², so it could only add energy there.

8.4 Gate list
~~~~~~~~~~~~~

The table below lists what each ``crp_line`` switches beyond the
conventional inverter for each change of its group, at ss_cold. Devices are
taken at the unit values of the kit's models at 1.62 V and -40 C (gate 0.49
fF for an NMOS of 0.42 / 0.15 um and 0.58 fF for a PMOS of 0.42 / 0.25 um, an
end junction 0.35 fF on NMOS and 0.25 fF on PMOS, from single-device ramp
decks in scratch, not committed), and wiring from this landing's extraction
(the sum of every capacitor on the net in
``build/signoff/csrom/netlists/crp_predecoder.spice``, nominal corner). A
change moves one line up and one down, so each node that follows its line
rises once for each change of the group.

.. list-table::
   :header-rows: 1

   * - node
     - devices (fF)
     - wiring (fF)
     - switched per change (fF)
   * - DN, beyond the conventional NAND output
     - window inverter and first switch gates, 2.14
     - 3.5 to 4.2 against 1.35
     - 4.7
   * - DNB
     - window inverter's drains 0.60, second switch gates 1.07
     - 1.5, a third of it to DN
     - 3.2
   * - the line, beyond the conventional one
     - switch junctions 0.60
     - 1.08 against 0.54
     - 1.1
   * - S1 and S2
     - inner strips, about 0.2 each, part of the swing
     - 0.03
     - about 0.2
   * - BUSA
     - 8 switch junctions, 2.4
     - 4.7
     - 0, near VDD/2
   * - total
     -
     -
     - 9.2

The sum is 9.2 fF against 4.3 fF for the PA group and 2.0 fF for the PB
group. The devices alone take 4.6 fF, about the PA allowance, and the met3
climb from the decode to the driver row and the DNB track take the rest. The
budget cannot close for either group even before the recycle falls short of
VDD/2. Any control needs a switch on each of the two moving lines and a delay
or a level detector to end the share, about 4 fF at the least, while the
bound of section 8.2 leaves the random sequence about 1 fF per change for all
control if the saving is to reach 25 %. This analysis is the first attempt of
the out-of-reach record for the row ``crp_saving`` in ``doc/crp.rst``, where
the earlier gate list of a driver held off until a delayed DN (6.7 fF before
wiring, written before anything was drawn) and every attempt are kept.

8.5 Results
~~~~~~~~~~~

The table below lists the runs of ``signoff sim signoff/csrom.toml crp
--corner C --samples 0`` on this landing's extraction, with the supply
energy per read of each predecoder. Both decode every read of both sequences
at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - walk, conventional / CRP (fJ)
     - random, conventional / CRP (fJ)
     - saving walk / random (%)
     - settling at 90 % or 10 %, conventional / CRP (ns)
   * - tt
     - 25.21 / 33.86
     - 119.39 / 148.63
     - -34.3 / -24.5
     - 0.669 / 0.801
   * - ss_cold
     - 19.34 / 26.17
     - 91.82 / 114.97
     - -35.3 / -25.2
     - 0.991 / 1.187
   * - ss_hot
     - 20.22 / 27.24
     - 95.97 / 119.67
     - -34.8 / -24.7
     - 0.892 / 1.102
   * - ff_cold
     - 30.50 / 41.23
     - 144.24 / 180.43
     - -35.2 / -25.1
     - 0.549 / 0.641
   * - ff_hot
     - 31.77 / 43.02
     - 150.31 / 188.36
     - -35.4 / -25.3
     - 0.521 / 0.622

The row ``crp_saving`` takes the smaller saving, the walk's at every corner,
and stands in ``signoff/pending`` at -34.3 to -35.4 % against 25. The walk
is the worse sequence because its PB lines move on only 2 of its 32 reads,
so most of its energy is PA changes, where the driver adds its control. On
the walk the CRP takes 34.6 fJ more than the conventional predecoder for each
PA change at tt and 27.3 fJ at ss_cold, 10.7 and 10.4 fF at VDD, against the
9.2 fF of the gate list. The share's return is too small to show against the
crossover current of the window inverter and the switches and the coupling
between DN and DNB, which the list leaves out (inferred from the difference,
not measured on BUSA). The row decoder's copy on the CRP takes 15.9 against
13.2 fJ a random read at tt, and the inputs the same within 0.5 %; the saving
counts neither.

The CRP's slowest line settles 0.196 ns after the conventional
predecoder's at ss_cold (0.13 ns at tt), measured from the middle of the
address edge, because DN carries the climb to the driver row and the window
inverter. The row decode already takes about 1.2 ns at tt against the 1.0
ns of architecture 5.5 (section 7.3), so the project's row
``crp_saving_settle`` allows no delay beyond the conventional predecoder's at
ss_cold, and it is missed.

9. Sign-off time
----------------

The times below were taken on the 8-core development machine. The rows marked
as from an earlier landing were not run again for this one.

.. list-table::
   :header-rows: 1

   * - step
     - wall time (s)
     - CPU time (s)
   * - ``make build`` (earlier landing)
     - 0.5
     - 0.4
   * - unit tests (746, wall time in the CI run below, CPU time in a run of
       them alone on the same clone)
     - 64.2
     - 90.8
   * - ``make budget`` on all 8 cores (at the tile's landing)
     - 34.6
     - 67.7
   * - ``make budget`` on cores 0 and 1 (at the tile's landing)
     - 36.2
     - 67.7
   * - ``make contents`` (extraction of the array and the check, earlier
       landing)
     - 2.8
     - 3.6
   * - the offset row alone, 50 samples at each of four corners
       (``signoff sim`` runs of section 4.3, earlier landing)
     - 116
     - 795
   * - one run of the read path bench at tt, ss_cold and ff_hot (the decks
       of the CI run, run again with ngspice alone)
     - 14.1, 13.5, 17.4
     - 13.8, 13.1, 17.0
   * - one run of the row-path bench, low and high at tt, ss_cold and
       ff_hot, and walk at tt (``signoff sim`` runs of section 7, each with
       the cell's extraction)
     - about 52, 65 and 52 each; about 80
     - about 52, 65 and 52 each; about 80
   * - one run of the crp bench at each of the five corners (``signoff sim``
       runs of section 8.5, five at once)
     - about 25 each
     - 22 to 27 each
   * - the spec check of ``signoff run`` in the CI run below
     - 231
     -
   * - the faults check of ``signoff run`` in the CI run below
     - 836
     -
   * - ``.ci/run`` on a clean clone of this landing with an empty HOME, all
       8 cores
     - 1,180
     - 2,797

The offset row samples four corners at about 4.4 CPU-s a sample, and the
fault ``sense_pair_skewed`` runs the row once more on one core, which makes
the faults the longest check. The sense bench runs three times in the spec
check, once for each of its rows' corners, at about 15 CPU-s each, and
``make balance`` adds one extraction of ``sense_amp`` of a few seconds. The
read path bench runs once at each of its three corners, about 44 CPU-s in
all, and its fault builds and runs it again at the three corners. The row
path adds two runs of about 52 CPU-s at tt to the spec check, one more in its
fault ``pb_lines_swapped`` with a build, and the DRC, LVS and extraction of
its five cells, about 3.5 core-minutes by count. The walk run and the ss_cold
and ff_hot runs have no row and are not run in CI. The whole of ``.ci/run``
took 2,797 CPU-s (user and system, about 47 core-minutes) in the clean-clone
run of this landing, against 2,097 CPU-s at the crp bench's landing, well
under the 100 core-minutes of architecture 5.8. On 2 cores the faults would
still take about 900 s and the spec check about 600 s, so the run would end
within about 28 minutes against the limit of 60 (an estimate, not run on 2
cores for this landing).

The crp bench runs once at each of the five locked corners in the spec check,
about 25 CPU-s each, and its fault ``crp_lines_swapped`` builds the cells and
runs it again at the five corners of the row ``crp_decode`` on one core,
about 2 core-minutes more of CI's wall time. DRC, LVS and extraction of
``crp_predecoder`` take a few seconds.

The array adds about 25 CPU-s to ``signoff run`` (DRC, LVS and extraction of
1,056 devices, and the faults ``pair_rows_swapped`` and
``strap_taps_dropped``) and 4 CPU-s for ``make contents``. Checking
``rom_cell``, ``dummy_column`` and ``array_strap`` alone adds a few seconds
to DRC, LVS and extraction, ``make wires`` takes about a second, and the
fault ``strap_word_line_cut`` took 2 s of the faults check.

``make budget`` runs two ngspice decks per corner, one per tile, two at a time.
Each deck sets up one instance of its tile and ramps its five lines in turn,
because setting up an instance of 160 transistors costs about 2.8 s while its
ramp costs about 1.2 s.

Budget of the CS-ROM
====================

The array of the CS-ROM is built from the diffusion-programmed cell pair
``rom_cell``. A stored 0 is an ``nfet_01v8`` of W = 0.42 um and L = 0.15 um from
the bitline to VSS, and a stored 1 leaves out the channel and the source while
the bitline contact diffusion stays. The row pitch is 0.55 um and the column
pitch 0.72 um, so a 32-row bitline is 17.6 um long. This document records the
measured capacitances that replace the first estimates of the architecture,
each with the run that made it.


1. Bitline capacitance
----------------------

1.1 Method
~~~~~~~~~~

The tile ``rom_tile_32x4`` (32 rows, 4 bitlines and the dummy bitline) is
extracted by ``signoff extract`` (Magic, capacitance only), and each bitline is
then charged by a constant current of 2 uA in ngspice at tt and 27 C. Every word
line and every other bitline is held at VSS, so the bitline under test floats,
as it does between the release of its pulldown and the end of the share (design
review DR5). The capacitance is I·Δt/ΔV over the band from 0.05 to 0.15 V, which
brackets the sharing voltage. The dummy bitline is also measured over 0.2 to
1.8 V, the band through which it discharges in a share.

Both results were made by the command below (signoff 1.6c, ngspice 45, the
kit's combined models, about 1.6 core-minutes).

.. code-block:: sh

   make budget
   # runs: signoff extract signoff/csrom.toml rom_tile_32x4
   #       python3 benches/cbl.py build/extracted/rom_tile_32x4.spice

1.2 Results
~~~~~~~~~~~

The contents of ``rom/tile_32x4.hex`` give one bitline of each kind. The table
lists the measured capacitance and the hand count of ``kimlo/bitline.py``, which
adds the junction (area and field-edge sidewall at 0.1 V reverse bias), the
gate-edge sidewall and gate-drain overlap of every present transistor, and the
met1 wire with its coupling to both neighbours.

.. list-table::
   :header-rows: 1

   * - bitline
     - contents
     - measured (fF)
     - hand count (fF)
     - measured / hand
   * - BL0
     - 32 stored 0
     - 13.87
     - 13.70
     - 1.01
   * - BL1
     - 32 stored 1
     - 6.99
     - 6.83
     - 1.02
   * - BL2
     - pairs 01 and 10
     - 10.61
     - 10.27
     - 1.03
   * - BL3
     - pairs 00 and 11
     - 10.37
     - 10.27
     - 1.01
   * - BLD
     - dummy, 32 stored 0, gates on VSS
     - 14.48
     - 13.70
     - 1.06

The dummy bitline measures 12.52 fF over the 0.2 to 1.8 V band, because its
junctions shrink with reverse bias. Every measured value lies within 6 % of the
hand count, well inside the 30 % that the comparison allows.

The hand count of BL0 splits into 3.43 fF of junction area, 0.47 fF of field
sidewall, 2.95 fF of gate-edge sidewall, 2.95 fF of overlap and 3.86 fF of
wire. The architecture's first estimate of 10 to 15 fF holds for a bitline of
stored 0. The 0.5 fF per drain contact that it assumed compares with 0.43 fF of
junction that the model gives for one shared drain with its two gate edges, or
0.63 fF with the overlap.

1.3 Dependence on the data
~~~~~~~~~~~~~~~~~~~~~~~~~~

A bitline of stored 1 carries half the capacitance of one of stored 0 (6.99
against 13.87 fF). The gate-edge sidewall and the overlap of the transistors
(5.9 fF of hand count) are absent, and the contact island of a pair that stores
11 is shorter than a shared drain (0.25 against 0.40 um). The bitline load is
therefore not nearly the same for every data, as the architecture assumed.

Because V_CS follows the total charge on the shared nodes, it moves with the
contents of the eight selected columns. With the measured dummy line (14.48
fF) and balance loads of C_I = C_R = 22 fF, eight selected lines of stored 0
give V_CS = 0.203 V at 1.8 V and eight of stored 1 give 0.245 V. With 27 fF the
two ends are 0.203 and 0.238 V. Both lie inside the window of 0.15 to 0.30 V,
and at 1.98 V the upper end reaches about 0.27 V. The case stands in
``signoff/pending`` as ``miss:cbl:all_one_bitline``, and the read bench must
read both extremes.

1.4 Contact islands in extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's Magic rules take the junction capacitance of n+ diffusion from the
device models and give a bare island of diffusion none. The contact island of
a pair that stores 11 would therefore vanish from the extracted bitline, which
would lose about 2.9 fF of junction in the all-1 case (hand count). To avoid
this, each such island carries the diode identification layer (81/23), so that
it is extracted as a ``sky130_fd_pr__diode_pw2nd_05v5`` of 0.105 um2 and 1.34 um
perimeter, and the cell's own netlist holds the same diode. The layer adds no
mask and LVS compares the diodes with the rest of the tile.


2. Energy of the bitlines
-------------------------

With the measured C_BL, the bitline term of the read energy is
M·(C_BL + C_I)·V_CS·VDD, as design review DR3 and DR5 require. At tt and 1.8 V,
with C_I from 22 to 27 fF and the V_CS of section 1.3, it lies between 102 and
119 fJ for any contents. The rest of the read-energy budget is rewritten from
measured node charges once the sense amplifier and the read path are drawn.


3. Sign-off time
----------------

The times below were taken on the 8-core development machine for the tile
alone.

.. list-table::
   :header-rows: 1

   * - step
     - wall time (s)
     - CPU time (s)
   * - ``make build``
     - 0.4
     - 0.4
   * - unit tests
     - 0.9
     - 0.9
   * - ``signoff run signoff/csrom.toml`` on all 8 cores
     - 5.6
     - 8.6
   * - ``signoff run signoff/csrom.toml`` on cores 0 and 1
     - 6.0
     - 7.7
   * - ``make budget`` (outside CI)
     - 68
     - 97

Layout rule figures
===================

The rule check measures two of the kit's layout rules on drawn GDS files,
the latch-up rule LU.b and the spacing beside wide metal, and prints the
results as figures for a command bench. It reads the layers and the rule
values as the kit's KLayout DRC deck does, so a figure means what the deck's
rule means, with the one difference given under LU.b.

Usage
-----

The check takes one or more GDS or OASIS files and judges every top cell of
each::

   $PYTHON_EXE layout/rule_check.py build/layout/ota.gds build/layout/cap_c1.gds

It runs on one thread and needs only the klayout module.

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS layer and datatype
     - Use
   * - Activ
     - 1/0
     - N+ areas and substrate ties
   * - pSD
     - 14/0
     - marks P+ active
   * - nSD:block
     - 7/21
     - takes active out of N+
   * - NWell
     - 31/0
     - active inside it is neither N+ area nor tie
   * - PWell:block
     - 46/21
     - as NWell
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - wide-metal spacing
   * - TopMetal2
     - 134/0
     - wide-metal spacing
   * - IND
     - 27/0
     - TopMetal2 under it is never a wide line

As in the deck, an N+ area is Activ not covered by pSD or nSD:block, and a
substrate tie is Activ under pSD. Both count only outside NWell and
PWell:block. The drawn nSD layer plays no part, and the Substrate layer
(40/0) is a marker for LVS only.

LU.b
----

Every part of an N+ area must lie within 20 um of a substrate tie. The
figure is the largest distance from any point of an N+ area to the nearest
tie, over the whole cell. The ties are grown by a disk of 256 vertices, and
the radius that first covers every N+ area is found by bisection to one
database unit. The figure errs high by at most 2 nm at 25 um, and it finds a
point between two ties as well as a corner.

The deck flags an N+ area only when no part of it comes within the limit of
a tie. The figure here follows the rule's text instead, so a long N+ strip
that starts near a tie and runs on beyond the limit passes the deck and fails
here.

A cell with no N+ area prints 0 and a note. A cell with N+ areas and no tie
prints ``inf``, which is no number, so a bench that judges it fails.

Wide-metal spacing
------------------

A line is wide where it survives shrinking by half the rule's width and
growing back, as the deck selects it. The space is measured from any edge of
the same metal to the wide part, with the Euclidean metric, and only where
the parallel run is above the rule's run by at least one database unit.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Width above (um)
     - Run above (um)
     - Least space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - Mn.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2
     - 5
     - 50
     - 5

The margin is the measured space less the rule's space, and its least value
over all rules is the figure. Spaces are measured up to 1 um above each rule,
so a cell whose wide lines have no nearer neighbour prints a margin of 1 and
a note. A violation is one merged marker of one rule, so a gap that breaks
both M1.e and M1.f counts twice, as the deck reports it.

Figures
-------

Each top cell prints its own figures, named after the cell in lower case with
any character other than a letter, digit or underscore made an underscore.
The plain names carry all files together.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``CELL_lu_b_worst_um``
     - um
     - LU.b distance of the cell
   * - ``CELL_wide_space_margin_um``
     - um
     - least wide-metal margin of the cell, negative where it fails
   * - ``CELL_wide_space_violations``
     -
     - wide-metal violations of the cell
   * - ``lu_b_worst_um``
     - um
     - largest LU.b distance over all cells
   * - ``wide_space_margin_um``
     - um
     - least margin over all cells
   * - ``wide_space_violations``
     -
     - violations of all cells added up

Lines that start with ``note:`` name where the least margin lies and which
cells had nothing to judge. They are not figures.

Failures
--------

The check prints no figures and exits with 1 on a missing, empty or
unreadable file, on a file with no top cell or no shapes in any top cell, and
on two top cells whose figure names would be the same. A top cell with no
shapes beside others that have them is named in a note and not judged.

Tests
-----

The test layouts are boxes listed in text files, which the tests turn into
GDS in a temporary folder. The kit's deck, run on the same layouts, flags
LU.b, M1.e, M2.e, M3.f and TM2.bR exactly where the figures show a failure,
with one marker each, and leaves the long N+ strip unflagged.

A planted fault draws the unit OTA with substrate ties only below and above
its stack of NMOS rows, without the four tie rows between them. The OTA's
LU.b figure then rises from 12.1 um to 37.35 um, the kit's deck flags LU.b
on all 15 fingers of the input pair row and the sense row, and LVS still
matches. Any one of those four tie rows left out alone keeps the figure at
17.95 um or less, within the rule.

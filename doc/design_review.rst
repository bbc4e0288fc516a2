=====================
halquad design review
=====================

1. Review
=========

The plan was reviewed before any circuit work by reading and hand calculation against the specification and the locked limits. Each finding below names the failing case, its severity, the fix now in the design, and the test or run that covers it with the figure that run gave. Figures come from schematic runs with estimated wire loads; none is from an extracted layout yet. Where a run covers only the typical corner so far, the table says so, and the row stays in signoff/pending until it has run at every corner.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
D_ROWS

2. Second review of the plan
============================

A second reading of the plan raised the cases below. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
R2_ROWS

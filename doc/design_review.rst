Design review
=============

The plan of the regulator had three reviews before any design work, each hunting
one kind of failure (ordinary operation, limits and mode changes, budgets), and
one more review of the revised buffer, compensation and transient paths. A second
reading of the plan later added three cases (S1 to S3). The table keeps each
finding with its failing case, its severity, the fix and the run that covers it.

Present results are from the schematic with junction areas and wire loads, run by
``make check`` (``signoff run signoff/ldo.toml``) on the commit that carries this
file. Where a row is listed in ``signoff/pending`` the result says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
@ROWS@

fatchop design review
=====================

The plan of the channel was reviewed twice before design work went on: once on the first plan
(R1 to R14), and once on the results of the first landing (R15 to R19), after which the revised
plan was read again (V1 to V4). Two cases came from a second reading of the first plan (S1, S2).
Each finding was a concrete failing case. The table gives, for each, its severity, the fix or the
reason for none, the test or run that covers it and what that gave.

Severity is *high* where the finding breaks a binding row of the specification, *medium* where it
breaks a project row or the sign-off itself, and *low* where it leaves a figure unreported.
Figures are from the schematic netlists (no block is drawn yet) and name the run that made them:
"whole run" is the whole ``signoff run signoff/fatchop.toml`` of the commit named in the README's
results, and ``signoff sim`` runs are named with their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
@ROWS@

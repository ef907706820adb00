sar10 design review
===================

Every finding of the three reviews of sar10 (the plan: DR1 to DR14; the second reading of the
plan: R2-1 and R2-2; the revision after the first circuit: R3-1 to R3-5), each with its failing
case, its severity, the fix (or the reason for none), and the run that covers it with what that
run printed. Runs are ``signoff sim signoff/sar10.toml BENCH --corner C`` or the whole
``signoff run signoff/sar10.toml`` (kind models); "schematic" means the xschem leaves with
estimated wire loads, "extracted" means cmp_core from its drawn layout (C only), every other
block schematic. Figures of the last whole run are in doc/datasheet.md.

Severity: serious (a row or the function fails without the fix), minor (a figure is misread or a
margin is lost).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - run that covers it, and what it printed
FINDINGS

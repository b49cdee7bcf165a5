..
   ------------------------------------------------------------------------------
   design_review.rst   review findings on the plan and their cover
   ------------------------------------------------------------------------------

=====================
ZINAP design review
=====================

The plan was reviewed twice before and during design by reviewers who saw
only the specification and the plan. Each finding below is a failing case
worked by hand from the kit's process figures, with its severity, the fix taken
(or the reason for none) and the bench or run that covers it. Results are from
schematic simulations in the ``signoff run signoff/zinap.toml`` named in
section 3, unless a row names another run.

1. First review
===============

Nine findings came from the first review.

REVIEW_TABLE_1

2. Second review
================

Three cases came from a second reading of the plan and the specification.
They are kept as rows or benches of the project's own configuration.

REVIEW_TABLE_2

3. Runs
=======

RUNS_TEXT

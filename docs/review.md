# narkick: the project's review table

Each finding of the design review of the plan (the project's design-review document, findings DR1-DR16)
and each case of the second review of the plan (issue 4), with the bench, row or run that covers it and
its latest result. "Open" names the stage that will cover it. Results name the run that made them; the
sign-off run is `make test` (`signoff run signoff/narkick.toml`), whose results table is spec/table.md.

RESULTS_TABLE_PLACEHOLDER

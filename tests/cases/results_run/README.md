Test case of doc/results_tables.py, not a sign-off run: a run folder of made-up figures, with every row of signoff/wispram.toml at its corners and the bench logs that the results tables read. The results_core folder beside it holds the rows of signoff/core.toml in the same way, and the areas of its report.json.

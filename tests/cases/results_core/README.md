Test case of doc/results_tables.py, not a sign-off run: made-up figures for the rows of signoff/core.toml, and the areas that its report.json would hold.

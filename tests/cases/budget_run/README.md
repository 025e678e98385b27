A made-up run folder for tests/test_budget_table.py, not a real sign-off run.

A made-up run folder for tests/test_budget_table.py, not a real sign-off run. The logs of runs that a bench started end with the
CPU line that benches/sram.py adds; the plain decks (retention, write_margin, the core's array and the fault's run) hold
only ngspice's rusage line, and vref_settle holds neither and is timed by its files.

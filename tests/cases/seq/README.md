These files are written by hand in the formats of the stock flow's metrics and per-corner slack report and of the
sequencer's testbench logs. Their figures are chosen for tests/test_seq.py and come from no run.

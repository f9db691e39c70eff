These files are written by hand in the form of the output of `signoff sim` at one crossing, for tests/test_crossings.py. Their figures are chosen as known answers and come from no run.

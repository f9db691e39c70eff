ron_nfet.csv holds four rows copied from build/tables/ron_nfet.csv, as scripts/tables.py writes it, and is the input of the table look-up tests.

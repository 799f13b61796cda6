* written for tests/test_cbl.py: a C card with no value
.subckt bad A B
Cw0 A B
.ends bad

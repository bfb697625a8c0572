* balun of the test case
.subckt balun IN OUT VSS
r1 IN OUT 1k
.ends

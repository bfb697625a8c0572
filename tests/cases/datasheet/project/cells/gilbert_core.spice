* gilbert_core of the test case
.subckt gilbert_core IN OUT VSS
r1 IN OUT 2k
.ends

gilbert_phase bench of the test case
.include ../cells/gilbert_core.spice
vin in 0 1
xcore in out 0 gilbert_core
.end

* vga of the test case, above gilbert_core
.subckt vga IN OUT VSS
xcore IN OUT VSS gilbert_core
rload OUT VSS 1k $ the load, x10 less
.ends

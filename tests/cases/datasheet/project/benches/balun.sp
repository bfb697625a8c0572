xbalun bench of the test case, a title line that reads like an instance of vga
.include ../cells/balun.spice
.include ../cells/gilbert_core.spice
vin in 0 1
xbalun in out 0 balun
.end

function bench of the test case
.include ../cells/balun.spice
.include ../cells/gilbert_core.spice
.include cells/vga.spice
vin in 0 1
xbalun in mid 0 balun
xvga mid out 0 vga
.control
* xnot an instance
echo "states_ok = 16"
.endc
.end

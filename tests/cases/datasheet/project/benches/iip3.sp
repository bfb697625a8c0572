iip3 bench of the test case
.include ../cells/gilbert_core.spice
.include ../cells/vga.spice
vin in 0 1
xvga in out 0 vga
.end

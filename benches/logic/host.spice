* Host logic driving a control pin of the macro
* The kit buffer runs on the host's own supply, so its current stays out of the macro's VDD.
.subckt host_driver IN OUT VDDHOST
xbuffer IN 0 0 VDDHOST VDDHOST OUT sky130_fd_sc_hd__buf_2
croute OUT 0 20f
.ends host_driver

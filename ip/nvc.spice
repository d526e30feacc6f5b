* nvc
.subckt nvc pa pb vrec gnd
.ends

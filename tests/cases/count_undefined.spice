* top calls a cell that is not defined
.subckt top a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
x2 a b vss missing_cell
.ends

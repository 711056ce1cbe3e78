* two transistors in pair, five in stage, seven in top
.subckt pair a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 b a vss vss
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt stage in out vdd vss
x1 in out vss pair
x2 out in vss pair
xm3 out in vdd vdd sky130_fd_pr__special_nfet_01v8 w=1 l=0.15
c1 out vss 1f
.ends
.SUBCKT TOP in out vdd vss
xs in out vdd vss stage
xp in out vss pair
xc in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ENDS

* ------------------------------------------------------------------------------
* ref_buffer.spice    reference receiver and divide-by-2 logic clock
* ------------------------------------------------------------------------------

.subckt ref_buffer ref_in ref_buf ref_half vdd vss

* ------------------------------------------------------------------------------
* Receivers
* ------------------------------------------------------------------------------

* The divider has its own receiver. Its load changes with its state, so on the
* PFD's receiver it would move every other reference edge.
xreceiver         ref_in       vss          vss          vdd          vdd          ref_buf      sky130_fd_sc_hd__buf_2
cw_ref_buf        ref_buf      vss          3f                                                                                                                 $ 20 um to the block edge
xdivider_receiver ref_in       vss          vss          vdd          vdd          ref_clk      sky130_fd_sc_hd__buf_1
cw_ref_clk        ref_clk      vss          1f                                                                                                                 $ 8 um to the divider

* ------------------------------------------------------------------------------
* TSPC divide-by-2
* ------------------------------------------------------------------------------

* input stage
xm1               s1_mid       half_n       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58   $ samples the inverted output
xm2               s1           ref_clk      s1_mid       vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xm3               s1           half_n       vss          vss  sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1      ad=0.145   as=0.145   pd=1.58    ps=1.58

* precharge stage
xm4               s2           ref_clk      vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xm5               s2           s1           s2_mid       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xm6               s2_mid       ref_clk      vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58

* output stage
xm7               half_n       s2           vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xm8               half_n       ref_clk      s3_mid       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xm9               s3_mid       s2           vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58

* logic clock driver
xm10              ref_half     half_n       vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ drives the logic clock tree input
xm11              ref_half     half_n       vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58

.ends ref_buffer

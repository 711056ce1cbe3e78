* ------------------------------------------------------------------------------
* pfd.spice    tri-state phase-frequency detector with lock flag
* ------------------------------------------------------------------------------

.subckt pfd ref_buf fb enable up upb dn dnb late vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* Each input is squared up by two inverters that trip near mid-rail, so both
* flip-flops get a fast clock edge whatever edge arrives. A slower input edge
* still fires its flip-flop about a fifth of its extra rise time later.
xref_in_p         ref_n        ref_buf      vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ trips near mid-rail
xref_in_n         ref_n        ref_buf      vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58 
xref_clk_p        ref_clk      ref_n        vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ drives the flip-flop clock
xref_clk_n        ref_clk      ref_n        vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xfb_in_p          fb_n         fb           vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ the same as the reference side
xfb_in_n          fb_n         fb           vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58 
xfb_clk_p         fb_clk       fb_n         vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58 
xfb_clk_n         fb_clk       fb_n         vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 

* ------------------------------------------------------------------------------
* Reference flip-flop
* ------------------------------------------------------------------------------

xup_arm_p1        up_arm_mid   reset        vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ arms while the clock is low
xup_arm_p2        up_arm       ref_clk      up_arm_mid   vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xup_arm_n         up_arm       reset        vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58   $ disarm, also releases hold
xup_hold_p        up_hold      up_arm       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ fast release shortens the reset
xup_hold_n1       up_hold      up_arm       up_hold_mid  vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58 
xup_hold_n2       up_hold_mid  ref_clk      vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58   $ clock edge fires the output
cw_up_hold        up_hold      vss          1f                                                                                                                 $ 8 um to the output drivers

* ------------------------------------------------------------------------------
* Feedback flip-flop
* ------------------------------------------------------------------------------

xdn_arm_p1        dn_arm_mid   reset        vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ arms while the clock is low
xdn_arm_p2        dn_arm       fb_clk       dn_arm_mid   vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xdn_arm_n         dn_arm       reset        vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58   $ disarm, also releases hold
xdn_hold_p        dn_hold      dn_arm       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ fast release shortens the reset
xdn_hold_n1       dn_hold      dn_arm       dn_hold_mid  vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58 
xdn_hold_n2       dn_hold_mid  fb_clk       vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58   $ clock edge fires the output
cw_dn_hold        dn_hold      vss          1f                                                                                                                 $ 8 um to the output drivers

* ------------------------------------------------------------------------------
* Output pairs
* ------------------------------------------------------------------------------

* up and upb leave through two stages each, so their edges cross near mid-rail
xup_inner_p       up_inner     up_hold      vdd          vdd  sky130_fd_pr__pfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58 
xup_inner_n       up_inner     up_hold      vss          vss  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1      ad=0.435   as=0.435   pd=3.58    ps=3.58 
xupb_p            upb          up_inner     vdd          vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58  $ complement, drives both pumps' switch drivers
xupb_n            upb          up_inner     vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58
xup_pass_n        up_pass      vdd          up_hold      vss  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1      ad=0.435   as=0.435   pd=3.58    ps=3.58   $ matches one inverter delay
xup_pass_p        up_pass      vss          up_hold      vdd  sky130_fd_pr__pfet_01v8     w=1.5    l=0.15 nf=1      ad=0.435   as=0.435   pd=3.58    ps=3.58 
xup_p             up           up_pass      vdd          vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58  $ true output, drives both pumps' switch drivers
xup_n             up           up_pass      vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58

xdn_inner_p       dn_inner     dn_hold      vdd          vdd  sky130_fd_pr__pfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58 
xdn_inner_n       dn_inner     dn_hold      vss          vss  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1      ad=0.435   as=0.435   pd=3.58    ps=3.58 
xdnb_p            dnb          dn_inner     vdd          vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58  $ complement, drives both pumps' switch drivers
xdnb_n            dnb          dn_inner     vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58
xdn_pass_n        dn_pass      vdd          dn_hold      vss  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1      ad=0.435   as=0.435   pd=3.58    ps=3.58   $ matches one inverter delay
xdn_pass_p        dn_pass      vss          dn_hold      vdd  sky130_fd_pr__pfet_01v8     w=1.5    l=0.15 nf=1      ad=0.435   as=0.435   pd=3.58    ps=3.58 
xdn_p             dn           dn_pass      vdd          vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58  $ true output, drives both pumps' switch drivers
xdn_n             dn           dn_pass      vss          vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1      ad=0.87    as=0.87    pd=6.58    ps=6.58

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* Two inverters delay the reset, so that both integral switch gates settle at
* their on levels before the reset edge kicks them. Both pumps are then held
* on for about 340 ps at ss and 190 ps at ff. A longer chain adds pump charge
* and noise without making the two switches any more alike.

* reset gate
xreset_gate_p1    reset_n      up_inner     vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xreset_gate_p2    reset_n      dn_inner     vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xreset_gate_n1    reset_n      up_inner     reset_mid    vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58 
xreset_gate_n2    reset_mid    dn_inner     vss          vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58 

* reset delay
xreset_delay1_p   reset_delay  reset_n      vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ the second stage's size, two equal delays
xreset_delay1_n   reset_delay  reset_n      vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xreset_delay2_p   reset_late   reset_delay  vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ drives the NAND's 6 um pair
xreset_delay2_n   reset_late   reset_delay  vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 

* Reset driver, a NAND with the enable. While enable is low both flip-flops
* are held reset, so up and dn stay low and every pump switch dumps, and the
* pump's references keep running for an enable without a start-up transient.
xreset_p          reset        reset_late   vdd          vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58  $ drives both flip-flops
xreset_enable_p   reset        enable       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58   $ static hold only
xreset_n          reset        reset_late   reset_low    vss  sky130_fd_pr__nfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58  $ twice the inverter's, for its series partner
xreset_enable_n   reset_low    enable       vss          vss  sky130_fd_pr__nfet_01v8     w=6      l=0.15 nf=1      ad=1.74    as=1.74    pd=12.58   ps=12.58 
cw_reset          reset        vss          3f                                                                                                                 $ 20 um to both flip-flops

* ------------------------------------------------------------------------------
* Lock detector
* ------------------------------------------------------------------------------

* either pump active
xeither_p1        either       up_hold      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xeither_p2        either       dn_hold      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xeither_n1        either       up_hold      either_mid   vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xeither_n2        either_mid   dn_hold      vss          vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
cw_either         either       vss          3f                                                                                                                 $ 20 um to both sampling flip-flops

* sampling clock about 1 ns after ref_buf
xref_slow1_p      ref_slow1    ref_buf      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.9  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26   $ long channel for delay
xref_slow1_n      ref_slow1    ref_buf      vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.9  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xref_slow2_p      ref_slow2    ref_slow1    vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.9  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xref_slow2_n      ref_slow2    ref_slow1    vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.9  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xref_slow3_p      ref_slow3    ref_slow2    vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.9  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xref_slow3_n      ref_slow3    ref_slow2    vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.9  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xref_sample_p     ref_sample   ref_slow3    vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26   $ restores the edge
xref_sample_n     ref_sample   ref_slow3    vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xref_flag         ref_sample   either       vss          vss          vdd          vdd          late_ref     sky130_fd_sc_hd__dfxtp_1

* sampling clock about 1 ns after fb
xfb_slow1_p       fb_slow1     fb           vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.9  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26   $ long channel for delay
xfb_slow1_n       fb_slow1     fb           vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.9  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xfb_slow2_p       fb_slow2     fb_slow1     vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.9  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xfb_slow2_n       fb_slow2     fb_slow1     vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.9  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xfb_slow3_p       fb_slow3     fb_slow2     vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.9  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xfb_slow3_n       fb_slow3     fb_slow2     vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.9  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xfb_sample_p      fb_sample    fb_slow3     vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26   $ restores the edge
xfb_sample_n      fb_sample    fb_slow3     vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xfb_flag          fb_sample    either       vss          vss          vdd          vdd          late_fb      sky130_fd_sc_hd__dfxtp_1

* flag either late sample
xlate_nor_p1      late_nor_mid late_ref     vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xlate_nor_p2      late_n       late_fb      late_nor_mid vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xlate_nor_n1      late_n       late_ref     vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xlate_nor_n2      late_n       late_fb      vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xlate_p           late         late_n       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xlate_n           late         late_n       vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42

.ends pfd

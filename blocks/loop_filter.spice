* ------------------------------------------------------------------------------
* loop_filter.spice    dual-path loop filter, vcm divider, vz window
* ------------------------------------------------------------------------------

.subckt loop_filter vz vp vcm rp_sel0 rp_sel1 rp_sel2 cz_preset i_cmp vz_low vz_high vdd vss

* ------------------------------------------------------------------------------
* Integral capacitor with preset
* ------------------------------------------------------------------------------

xcz               vz           vss                                   sky130_fd_pr__cap_mim_m3_1  w=30.5   l=30.5   m=11                                        $ 20.6 pF, fz = fc/5 at the measured Kz
xpreset_inv_p     preset_n     cz_preset    vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xpreset_inv_n     preset_n     cz_preset    vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xpreset_n         vz           cz_preset    vcm          vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ presets 15 pF within 0.2 us
xpreset_p         vz           preset_n     vcm          vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58

* ------------------------------------------------------------------------------
* Proportional resistor and capacitor
* ------------------------------------------------------------------------------

* rp_sel 0 to 4 steps by about 1.14 around 26 kOhm, the value that puts fc
* near 2.1 MHz at tt with the measured Kp and the proportional pump's own
* incremental gain into a held node, about 1.15 times its DC current near
* lock. A segment is shorted while its bit is low, so codes 5 to 7 give
* larger values.
xrp_base          vp           rp_a         vss                      sky130_fd_pr__res_high_po   w=0.35   l=18.11                                              $ 19.4 kOhm less the closed switches
xrp_seg0          rp_a         rp_b         vss                      sky130_fd_pr__res_high_po   w=0.35   l=2.48                                               $ 2.9 kOhm
xrp_seg1          rp_b         rp_c         vss                      sky130_fd_pr__res_high_po   w=0.35   l=5.61                                               $ 6.3 kOhm
xrp_seg2          rp_c         vcm          vss                      sky130_fd_pr__res_high_po   w=0.35   l=12.58                                              $ 13.7 kOhm
xrp_sel0_p        rp_short0    rp_sel0      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xrp_sel0_n        rp_short0    rp_sel0      vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xrp_short0_n      rp_a         rp_short0    rp_b         vss  sky130_fd_pr__nfet_01v8     w=24     l=0.15 nf=1      ad=6.96    as=6.96    pd=48.58   ps=48.58  $ about 0.2 kOhm at mid-rail
xrp_short0_p      rp_a         rp_sel0      rp_b         vdd  sky130_fd_pr__pfet_01v8     w=24     l=0.15 nf=1      ad=6.96    as=6.96    pd=48.58   ps=48.58
xrp_sel1_p        rp_short1    rp_sel1      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xrp_sel1_n        rp_short1    rp_sel1      vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xrp_short1_n      rp_b         rp_short1    rp_c         vss  sky130_fd_pr__nfet_01v8     w=24     l=0.15 nf=1      ad=6.96    as=6.96    pd=48.58   ps=48.58
xrp_short1_p      rp_b         rp_sel1      rp_c         vdd  sky130_fd_pr__pfet_01v8     w=24     l=0.15 nf=1      ad=6.96    as=6.96    pd=48.58   ps=48.58
xrp_sel2_p        rp_short2    rp_sel2      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xrp_sel2_n        rp_short2    rp_sel2      vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xrp_short2_n      rp_c         rp_short2    vcm          vss  sky130_fd_pr__nfet_01v8     w=24     l=0.15 nf=1      ad=6.96    as=6.96    pd=48.58   ps=48.58
xrp_short2_p      rp_c         rp_sel2      vcm          vdd  sky130_fd_pr__pfet_01v8     w=24     l=0.15 nf=1      ad=6.96    as=6.96    pd=48.58   ps=48.58
xcp               vp           vcm                                   sky130_fd_pr__cap_mim_m3_1  w=12.4   l=12.4                                               $ 0.31 pF, 0.55 pF with the pumps' outputs and the P branch, fp about 5 fc
cw_vp_string      rp_a         vss          3f                                                                                                                 $ 20 um across the resistor string

* ------------------------------------------------------------------------------
* Mid-rail divider and thresholds
* ------------------------------------------------------------------------------

* The thresholds scale with vdd and sit at 0.40 V and 1.30 V for vdd = 1.71 V.
xdiv_low          vss          th_low       vss                      sky130_fd_pr__res_high_po   w=2.85   l=6.87                                               $ 0.234 vdd
xdiv_mid_low      th_low       vcm          vss                      sky130_fd_pr__res_high_po   w=2.85   l=7.98                                               $ 1 kOhm Thevenin at vcm
xdiv_mid_high     vcm          th_high      vss                      sky130_fd_pr__res_high_po   w=2.85   l=7.99
xdiv_high         th_high      vdd          vss                      sky130_fd_pr__res_high_po   w=2.85   l=7.26                                               $ 0.760 vdd
xvcm_decouple     vcm          vss                                   sky130_fd_pr__cap_mim_m3_1  w=30.5   l=30.5   m=6                                         $ 11 pF against the proportional pulses

* ------------------------------------------------------------------------------
* Comparator bias
* ------------------------------------------------------------------------------

xcmp_input        i_cmp        i_cmp        vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=1    nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58   $ 5 uA input
xcmp_mirror       cmp_bias_p   i_cmp        vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=1    nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xcmp_diode        cmp_bias_p   cmp_bias_p   vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=1    nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58

* ------------------------------------------------------------------------------
* High comparator
* ------------------------------------------------------------------------------

* The stage output only falls to the tail node, so the inverter trips high.
xhigh_tail        high_tail    i_cmp        vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=1    nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58   $ 5 uA
xhigh_in          high_out     vz           high_tail    vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ NMOS pair for the 1.30 V threshold
xhigh_ref         high_diode   th_high      high_tail    vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xhigh_load_d      high_diode   high_diode   vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.5  nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xhigh_load        high_out     high_diode   vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.5  nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xvz_high_p        vz_high      high_out     vdd          vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xvz_high_n        vz_high      high_out     vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=2    nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ long channel raises the trip point

* ------------------------------------------------------------------------------
* Low comparator
* ------------------------------------------------------------------------------

* The stage output only rises to the tail node, so the inverter trips low.
xlow_tail         low_tail     cmp_bias_p   vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=1    nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 5 uA
xlow_in           low_diode    vz           low_tail     vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.5  nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58   $ PMOS pair for the 0.40 V threshold
xlow_ref          low_out      th_low       low_tail     vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.5  nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xlow_load_d       low_diode    low_diode    vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5  nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xlow_load         low_out      low_diode    vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5  nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xvz_low_p         vz_low       low_out      vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=2    nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ long channel lowers the trip point
xvz_low_n         vz_low       low_out      vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58

.ends loop_filter

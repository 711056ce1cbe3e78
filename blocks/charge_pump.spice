* ------------------------------------------------------------------------------
* charge_pump.spice    steered integral and proportional charge pumps
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------

.subckt cp_unit up_on up_off dn_on dn_off bias_p bias_n out dump vdd vss
xsource           source       bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=2.625  l=0.5  nf=1  m=8 ad=0.7612  as=0.7612  pd=5.83    ps=5.83   $ 50 uA, twice the diode
xup_out           out          up_on        source       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ low drop at 50 uA
xup_dump          dump         up_off       source       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xdn_out           out          dn_on        sink         vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58   $ low drop at 50 uA
xdn_dump          dump         dn_off       sink         vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xsink             sink         bias_n       vss          vss  sky130_fd_pr__nfet_01v8     w=5      l=1    nf=1  m=2 ad=1.45    as=1.45    pd=10.58   ps=10.58  $ long channel holds 50 uA down to 0.4 V
cw_source         source       vss          1f                                                                                                                 $ 6 um between source and switches
cw_sink           sink         vss          1f                                                                                                                 $ 6 um between sink and switches
.ends cp_unit

.subckt charge_pump up upb dn dnb i_cp cp_en cp_trim0 cp_trim1 cp_trim2 vz vp vcm vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* input diode and source reference
xinput            i_cp         i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 20 uA input
xref_sink         bias_p       i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2.64   l=0.5  nf=1      ad=0.7656  as=0.7656  pd=5.86    ps=5.86   $ 26 uA into the source diode
xref_diode        bias_p       bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=2.625  l=0.5  nf=1  m=4 ad=0.7612  as=0.7612  pd=5.83    ps=5.83   $ four source fingers
cw_bias_p         bias_p       vss          8f                                                                                                                 $ 50 um to the nine sources

* sink reference with down-current trim
xtrim_base        bias_n       bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=2.625  l=0.5  nf=1  m=4 ad=0.7612  as=0.7612  pd=5.83    ps=5.83   $ shares the source finger geometry
xtrim0_src        trim0        bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.5  nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ about 4 % of the sinks a step
xtrim1_src        trim1        bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.5  nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xtrim2_src        trim2        bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1.68   l=0.5  nf=1      ad=0.4872  as=0.4872  pd=3.94    ps=3.94
xtrim0_sw         bias_n       cp_trim0     trim0        vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ wide, or it limits the leg at ss
xtrim1_sw         bias_n       cp_trim1     trim1        vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xtrim2_sw         bias_n       cp_trim2     trim2        vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xsink_diode       bias_n       bias_n       vss          vss  sky130_fd_pr__nfet_01v8     w=5.85   l=1    nf=1      ad=1.6965  as=1.6965  pd=12.28   ps=12.28  $ 29 uA at code 4 sets 50 uA sinks
cw_bias_n         bias_n       vss          8f                                                                                                                 $ 50 um to the nine sinks

* ------------------------------------------------------------------------------
* Switch drivers with enable
* ------------------------------------------------------------------------------

* the outputs are gated with one two-input gate each, so on and off edges stay aligned
xenable_p         enable_n     cp_en        vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1      ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xenable_n         enable_n     cp_en        vss          vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* up switch into the output, low active
xup_on_p1         up_on        up           vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xup_on_p2         up_on        cp_en        vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xup_on_n1         up_on        up           up_on_mid    vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xup_on_n2         up_on_mid    cp_en        vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58

* up switch into the dump, low active
xup_off_p1        up_off_mid   enable_n     vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xup_off_p2        up_off       upb          up_off_mid   vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xup_off_n1        up_off       upb          vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xup_off_n2        up_off       enable_n     vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58

* down switch from the output, high active
xdn_on_p1         dn_on_mid    enable_n     vdd          vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xdn_on_p2         dn_on        dnb          dn_on_mid    vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xdn_on_n1         dn_on        dnb          vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58
xdn_on_n2         dn_on        enable_n     vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58

* down switch from the dump, high active
xdn_off_p1        dn_off       dn           vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xdn_off_p2        dn_off       cp_en        vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xdn_off_n1        dn_off       dn           dn_off_mid   vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xdn_off_n2        dn_off_mid   cp_en        vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58

cw_up_on          up_on        vss          12f                                                                                                                $ 80 um along the nine units
cw_up_off         up_off       vss          12f                                                                                                                $ 80 um along the nine units
cw_dn_on          dn_on        vss          12f                                                                                                                $ 80 um along the nine units
cw_dn_off         dn_off       vss          12f                                                                                                                $ 80 um along the nine units

* ------------------------------------------------------------------------------
* Integral pump dump follower
* ------------------------------------------------------------------------------

* The vz unit dumps into a native follower of vz, which stays within 0.1 V of vz over
* its window. A dump at vcm would swing the switch nodes by up to 0.5 V on every edge
* and shift the static phase error by tens of picoseconds.
xfollow           vdd          vz           dump_z       vss  sky130_fd_pr__nfet_03v3_nvt w=2      l=0.5  nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ near-zero Vgs over 0.4 to 1.3 V
xfollow_bias      dump_z       i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 20 uA, sinks the source mismatch
xdump_z_cap       dump_z       vss                                   sky130_fd_pr__cap_mim_m3_1  w=10     l=10                                                 $ 0.2 pF holds the dump during pulses

* ------------------------------------------------------------------------------
* Integral pump
* ------------------------------------------------------------------------------

xintegral         up_on        up_off       dn_on        dn_off       bias_p       bias_n       vz           dump_z       vdd          vss          cp_unit

* ------------------------------------------------------------------------------
* Proportional pump
* ------------------------------------------------------------------------------

xproportional0    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional1    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional2    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional3    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional4    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional5    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional6    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit
xproportional7    up_on        up_off       dn_on        dn_off       bias_p       bias_n       vp           vcm          vdd          vss          cp_unit

.ends charge_pump

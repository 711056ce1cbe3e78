* ------------------------------------------------------------------------------
* charge_pump.spice    steered integral and proportional charge pumps
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------

* The switches steer a long-channel source and sink between out and dump. In
* the integral unit their gates swing to the cascode levels only, so each
* switch works as a cascode and the source and sink nodes stay put whether
* the current goes to vz or to the dump.
.subckt cp_unit up_on up_off dn_on dn_off bias_p bias_n out dump vdd vss
xsource           source       bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5  nf=1  m=8 ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 50 uA, wide for a small Vov at the top of the vz window
xup_out           out          up_on        source       vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.25 nf=1  m=3 ad=2.32    as=2.32    pd=16.58   ps=16.58  $ a cascode while on, 0.25 um long for its gain
xup_dump          dump         up_off       source       vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.25 nf=1  m=3 ad=2.32    as=2.32    pd=16.58   ps=16.58
xdn_out           out          dn_on        sink         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.25 nf=1  m=3 ad=0.87    as=0.87    pd=6.58    ps=6.58   $ a cascode while on, 0.25 um long for its gain
xdn_dump          dump         dn_off       sink         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.25 nf=1  m=3 ad=0.87    as=0.87    pd=6.58    ps=6.58
xsink             sink         bias_n       vss          vss  sky130_fd_pr__nfet_01v8     w=10     l=1    nf=1  m=4 ad=2.9     as=2.9     pd=20.58   ps=20.58  $ 50 uA, wide for a small Vov at the bottom of the vz window
cw_source         source       vss          1f                                                                                                                 $ 6 um between source and switches
cw_sink           sink         vss          1f                                                                                                                 $ 6 um between sink and switches
.ends cp_unit

.subckt charge_pump up upb dn dnb i_cp cp_trim0 cp_trim1 cp_trim2 vz vp vcm vdd vss

* The pump has no enable of its own. The pfd holds up and dn low while the
* loop is open, so every switch dumps and the references stay biased.

* ------------------------------------------------------------------------------
* Source reference
* ------------------------------------------------------------------------------

xinput            i_cp         i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 20 uA input
xref_sink         bias_p       i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2.5    l=0.5  nf=1      ad=0.725   as=0.725   pd=5.58    ps=5.58   $ 25 uA into the source reference
xref_source       ref_p_mid    bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5  nf=1  m=4 ad=2.32    as=2.32    pd=16.58   ps=16.58  $ half a unit source
xref_cascode_p    bias_p       vcasp        ref_p_mid    vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.25 nf=1  m=2 ad=1.74    as=1.74    pd=12.58   ps=12.58  $ half a switch, so the reference sees the unit's Vsd
cw_bias_p         bias_p       vss          8f                                                                                                                 $ 50 um to the nine sources

* ------------------------------------------------------------------------------
* Sink reference with down-current trim
* ------------------------------------------------------------------------------

* Each leg has its own cascode, so every leg sees the unit source's Vsd.
xtrim_base        base_mid     bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5  nf=1  m=4 ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 25 uA, the source finger geometry
xtrim0_src        trim0_mid    bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1.28   l=0.5  nf=1      ad=0.3712  as=0.3712  pd=3.14    ps=3.14   $ about 4 % of the sinks a step
xtrim1_src        trim1_mid    bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=2.56   l=0.5  nf=1      ad=0.7424  as=0.7424  pd=5.7     ps=5.7
xtrim2_src        trim2_mid    bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=5.12   l=0.5  nf=1      ad=1.4848  as=1.4848  pd=10.82   ps=10.82
xbase_cascode     bias_n       vcasp        base_mid     vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.25 nf=1  m=2 ad=1.74    as=1.74    pd=12.58   ps=12.58
xtrim0_cascode    trim0        vcasp        trim0_mid    vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15 nf=1      ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xtrim1_cascode    trim1        vcasp        trim1_mid    vdd  sky130_fd_pr__pfet_01v8     w=0.64   l=0.15 nf=1      ad=0.1856  as=0.1856  pd=1.86    ps=1.86
xtrim2_cascode    trim2        vcasp        trim2_mid    vdd  sky130_fd_pr__pfet_01v8     w=1.28   l=0.15 nf=1      ad=0.3712  as=0.3712  pd=3.14    ps=3.14
xtrim0_sw         bias_n       cp_trim0     trim0        vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ wide, or it limits the leg at ss
xtrim1_sw         bias_n       cp_trim1     trim1        vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xtrim2_sw         bias_n       cp_trim2     trim2        vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58
xref_cascode_n    bias_n       vcasn        ref_n_mid    vss  sky130_fd_pr__nfet_01v8     w=5.2    l=0.25 nf=1      ad=1.508   as=1.508   pd=10.98   ps=10.98  $ switch density at 29 uA
xref_sink_n       ref_n_mid    bias_n       vss          vss  sky130_fd_pr__nfet_01v8     w=11.6   l=1    nf=1  m=2 ad=3.364   as=3.364   pd=23.78   ps=23.78  $ 29 uA at code 4 sets 50 uA sinks
cw_bias_n         bias_n       vss          8f                                                                                                                 $ 50 um to the nine sinks

* ------------------------------------------------------------------------------
* Cascode levels
* ------------------------------------------------------------------------------

* Each level is a switch-density diode above an IR drop of res_high_po. The
* drop follows the reference current, so at the DC point it sets 0.17 V (ff)
* to 0.27 V (ss) across the source and 0.20 V to 0.30 V across the sink.
* While the switches toggle each level moves about 0.1 V toward mid-rail, and
* between edges the source then keeps 0.19 to 0.20 V at ss and 0.11 to 0.13 V
* at ff, the sink 0.21 to 0.22 V and 0.15 to 0.16 V (pfd_cp bench).
xcasp_sink        vcasp        i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1  m=2 ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 40 uA, well above the gate charge it takes a cycle
xcasp_diode       vcasp        vcasp        casp_top     vdd  sky130_fd_pr__pfet_01v8     w=6.4    l=0.25 nf=1  m=3 ad=1.856   as=1.856   pd=13.38   ps=13.38  $ the unit switch's density
xcasp_drop        vdd          casp_top     vss                      sky130_fd_pr__res_high_po   w=0.7    l=10.7                                               $ about 5.8 kOhm
xcasp_hold        vcasp        vdd                                   sky130_fd_pr__cap_mim_m3_1  w=31.6   l=31.6                                               $ 2 pF takes the gate charge of each edge

xcasn_source      vcasn        bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5  nf=1  m=3 ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 19 uA
xcasn_diode       vcasn        vcasn        casn_bottom  vss  sky130_fd_pr__nfet_01v8     w=3.4    l=0.25 nf=1      ad=0.986   as=0.986   pd=7.38    ps=7.38   $ the unit switch's density
xcasn_drop        casn_bottom  vss          vss                      sky130_fd_pr__res_high_po   w=0.35   l=10.7                                               $ about 11 kOhm
xcasn_hold        vcasn        vss                                   sky130_fd_pr__cap_mim_m3_1  w=31.6   l=31.6                                               $ 2 pF takes the gate charge of each edge

* ------------------------------------------------------------------------------
* Integral switch drivers
* ------------------------------------------------------------------------------

* Four inverters, one a gate. The up gates swing from vdd to vcasp and the
* down gates from vss to vcasn. Each inverter turns its switch on faster than
* it turns it off, so the out and dump switches overlap at every edge and the
* source and sink nodes never float.
*
* A down pull-up turns on only once its input has fallen below about 0.55 V,
* and with 1 V across it, so it is made twice as wide to keep the down switch
* close behind the up one. As a driver turns off, its channel charge kicks the
* gate past the on level, and the switch then delivers charge that does not
* follow the source or sink current. Each gate therefore takes a capacitor
* from the complementary PFD output, which carries the opposite edge. The four
* capacitors are equal, so they load up, upb, dn and dnb alike.
xup_on_p          up_on        up           vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ slow release
xup_on_n          up_on        up           vcasp        vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58  $ low Vt, its source sits near 0.6 V
xup_off_p         up_off       upb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58 
xup_off_n         up_off       upb          vcasp        vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58
xdn_on_p          dn_on        dnb          vcasn        vcasn sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 nf=1      ad=4.64    as=4.64    pd=32.58   ps=32.58  $ low Vt in its own well, its source sits near 1.05 V, wide for a short lag behind up
xdn_on_n          dn_on        dnb          vss          vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1      ad=0.29    as=0.29    pd=2.58    ps=2.58   $ slow release
xdn_off_p         dn_off       dn           vcasn        vcasn sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 nf=1      ad=4.64    as=4.64    pd=32.58   ps=32.58
xdn_off_n         dn_off       dn           vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1      ad=0.58    as=0.58    pd=4.58    ps=4.58   $ the dump lets go sooner, so the down switch takes the current sooner
cw_up_on          up_on        vss          2f                                                                                                                 $ 12 um to the integral unit
cw_up_off         up_off       vss          2f
cw_dn_on          dn_on        vss          2f
cw_dn_off         dn_off       vss          2f

* kick cancelling
xup_on_cancel     up_on        upb                                   sky130_fd_pr__cap_mim_m3_1  w=2      l=2                                                  $ 9.5 fF against the down pull-up's channel charge, the same on all four
xup_off_cancel    up_off       up                                    sky130_fd_pr__cap_mim_m3_1  w=2      l=2
xdn_on_cancel     dn_on        dn                                    sky130_fd_pr__cap_mim_m3_1  w=2      l=2
xdn_off_cancel    dn_off       dnb                                   sky130_fd_pr__cap_mim_m3_1  w=2      l=2
cw_up_on_cancel   up_on        vss          1f                                                                                                                 $ 5 um to the capacitor beside the driver
cw_up_off_cancel  up_off       vss          1f
cw_dn_on_cancel   dn_on        vss          1f
cw_dn_off_cancel  dn_off       vss          1f

* ------------------------------------------------------------------------------
* Proportional cascode levels
* ------------------------------------------------------------------------------

* The integral levels scaled by eight, for the gate charge of eight units.
* From the operating point each level settles about 40 mV toward mid-rail
* over the first twelve cycles with the PFD firing.
xprop_casp_sink   vcasp_prop   i_cp         vss          vss  sky130_fd_pr__nfet_01v8      w=2      l=0.5  nf=1 m=16 ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 320 uA, eight integral levels
xprop_casp_diode  vcasp_prop   vcasp_prop   prop_casp_top vdd  sky130_fd_pr__pfet_01v8      w=6.4    l=0.25 nf=1 m=24 ad=1.856   as=1.856   pd=13.38   ps=13.38   $ the unit switch's density
xprop_casp_drop   vdd          prop_casp_top vss               sky130_fd_pr__res_high_po    w=5.6    l=10.7                                                $ about 0.7 kOhm, an eighth of the integral drop
xprop_casp_hold   vdd          vcasp_prop   vdd          vdd  sky130_fd_pr__pfet_01v8      w=10     l=10   nf=1 m=19 ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 16 pF MOS, about 30 mV of kick an edge

xprop_casn_source vcasn_prop   bias_p       vdd          vdd  sky130_fd_pr__pfet_01v8      w=8      l=0.5  nf=1 m=24 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 150 uA, eight integral levels
xprop_casn_diode  vcasn_prop   vcasn_prop   prop_casn_bottom vss  sky130_fd_pr__nfet_01v8      w=3.4    l=0.25 nf=1 m=8  ad=0.986   as=0.986   pd=7.38    ps=7.38    $ the unit switch's density
xprop_casn_drop   prop_casn_bottom vss          vss               sky130_fd_pr__res_high_po    w=2.8    l=10.7                                             $ about 1.4 kOhm
xprop_casn_hold   vss          vcasn_prop   vss          vss  sky130_fd_pr__nfet_01v8      w=10     l=10   nf=1 m=19 ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 16 pF MOS
cw_vcasp_prop     vcasp_prop   vss          3f                                                                                                             $ 20 um to the drivers
cw_vcasn_prop     vcasn_prop   vss          3f

* ------------------------------------------------------------------------------
* Proportional switch drivers
* ------------------------------------------------------------------------------

* Each gate has two inverters ahead of a driver eight times the integral one.
* The first inverters are alike on all four paths, so up, upb, dn and dnb
* carry alike loads.
xprop_up_on_first_p prop_up_on_first up           vdd          vdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58   $ the PFD load of before, equal on all four
xprop_up_on_first_n prop_up_on_first up           vss          vss  sky130_fd_pr__nfet_01v8      w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xprop_up_on_second_p prop_up_on_second prop_up_on_first vdd          vdd  sky130_fd_pr__pfet_01v8      w=16     l=0.15 nf=1      ad=4.64    as=4.64    pd=32.58   ps=32.58   $ a fanout of four into the driver
xprop_up_on_second_n prop_up_on_second prop_up_on_first vss          vss  sky130_fd_pr__nfet_01v8      w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58
xprop_up_on_p     prop_up_on   prop_up_on_second vdd          vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15 nf=1 m=8  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ slow release
xprop_up_on_n     prop_up_on   prop_up_on_second vcasp_prop   vss  sky130_fd_pr__nfet_01v8_lvt  w=8      l=0.15 nf=1 m=8  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ low Vt, its source sits near 0.6 V
xprop_up_off_first_p prop_up_off_first upb          vdd          vdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58
xprop_up_off_first_n prop_up_off_first upb          vss          vss  sky130_fd_pr__nfet_01v8      w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xprop_up_off_second_p prop_up_off_second prop_up_off_first vdd          vdd  sky130_fd_pr__pfet_01v8      w=16     l=0.15 nf=1      ad=4.64    as=4.64    pd=32.58   ps=32.58
xprop_up_off_second_n prop_up_off_second prop_up_off_first vss          vss  sky130_fd_pr__nfet_01v8      w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58
xprop_up_off_p    prop_up_off  prop_up_off_second vdd          vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15 nf=1 m=8  ad=0.58    as=0.58    pd=4.58    ps=4.58
xprop_up_off_n    prop_up_off  prop_up_off_second vcasp_prop   vss  sky130_fd_pr__nfet_01v8_lvt  w=8      l=0.15 nf=1 m=8  ad=2.32    as=2.32    pd=16.58   ps=16.58
xprop_dn_on_first_p prop_dn_on_first dnb          vdd          vdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58
xprop_dn_on_first_n prop_dn_on_first dnb          vss          vss  sky130_fd_pr__nfet_01v8      w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xprop_dn_on_second_p prop_dn_on_second prop_dn_on_first vdd          vdd  sky130_fd_pr__pfet_01v8      w=32     l=0.15 nf=1      ad=9.28    as=9.28    pd=64.58   ps=64.58   $ the driver's long PMOS gates
xprop_dn_on_second_n prop_dn_on_second prop_dn_on_first vss          vss  sky130_fd_pr__nfet_01v8      w=16     l=0.15 nf=1      ad=4.64    as=4.64    pd=32.58   ps=32.58
xprop_dn_on_p     prop_dn_on   prop_dn_on_second vcasn_prop   vcasn_prop sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.35 nf=1 m=8  ad=4.64    as=4.64    pd=32.58   ps=32.58   $ low Vt in its own well, its source sits near 1.05 V, wide for a short lag behind up
xprop_dn_on_n     prop_dn_on   prop_dn_on_second vss          vss  sky130_fd_pr__nfet_01v8      w=2      l=0.15 nf=1 m=4  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ slow release
xprop_dn_off_first_p prop_dn_off_first dn           vdd          vdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15 nf=1      ad=2.32    as=2.32    pd=16.58   ps=16.58
xprop_dn_off_first_n prop_dn_off_first dn           vss          vss  sky130_fd_pr__nfet_01v8      w=4      l=0.15 nf=1      ad=1.16    as=1.16    pd=8.58    ps=8.58
xprop_dn_off_second_p prop_dn_off_second prop_dn_off_first vdd          vdd  sky130_fd_pr__pfet_01v8      w=32     l=0.15 nf=1      ad=9.28    as=9.28    pd=64.58   ps=64.58
xprop_dn_off_second_n prop_dn_off_second prop_dn_off_first vss          vss  sky130_fd_pr__nfet_01v8      w=16     l=0.15 nf=1      ad=4.64    as=4.64    pd=32.58   ps=32.58
xprop_dn_off_p    prop_dn_off  prop_dn_off_second vcasn_prop   vcasn_prop sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.35 nf=1 m=8  ad=4.64    as=4.64    pd=32.58   ps=32.58
xprop_dn_off_n    prop_dn_off  prop_dn_off_second vss          vss  sky130_fd_pr__nfet_01v8      w=2      l=0.15 nf=1 m=8  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ the dump lets go sooner, as in the integral driver
cw_prop_up_on     prop_up_on   vss          12f                                                                                                            $ 80 um along the eight units
cw_prop_up_off    prop_up_off  vss          12f
cw_prop_dn_on     prop_dn_on   vss          12f
cw_prop_dn_off    prop_dn_off  vss          12f
cw_prop_up_on_second prop_up_on_second vss          4f                                                                                                     $ 25 um to the driver
cw_prop_up_off_second prop_up_off_second vss          4f
cw_prop_dn_on_second prop_dn_on_second vss          4f
cw_prop_dn_off_second prop_dn_off_second vss          4f

* kick cancelling, each from the second inverter of the complementary path.
* The proportional pump's balance is set by these capacitors: eight times the
* integral ones left it 15 ps later than the integral pump at tt, so the down
* capacitors are larger and the up ones smaller (pfd_cp figure p_offset_ps).
xprop_up_on_cancel  prop_up_on   prop_up_off_second                      sky130_fd_pr__cap_mim_m3_1  w=5.5    l=5.5                                                  $ 64 fF, less than eight integral ones to balance with it
xprop_up_off_cancel prop_up_off  prop_up_on_second                       sky130_fd_pr__cap_mim_m3_1  w=5.5    l=5.5
xprop_dn_on_cancel  prop_dn_on   prop_dn_off_second                      sky130_fd_pr__cap_mim_m3_1  w=7      l=7                                                  $ 104 fF, more than eight integral ones
xprop_dn_off_cancel prop_dn_off  prop_dn_on_second                       sky130_fd_pr__cap_mim_m3_1  w=7      l=7

* ------------------------------------------------------------------------------
* Proportional pump dump follower
* ------------------------------------------------------------------------------

* The units dump into a copy of vp, so the source and sink nodes see the same
* drain voltage whichever way the current is steered.
xprop_follow      vdd          vp           dump_p       vss  sky130_fd_pr__nfet_03v3_nvt  w=10     l=0.5  nf=1 m=2  ad=2.9     as=2.9     pd=20.58   ps=20.58   $ binned native, twice the integral follower
xprop_follow_bias dump_p       i_cp         vss          vss  sky130_fd_pr__nfet_01v8      w=2      l=0.5  nf=1 m=10 ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 200 uA
xprop_dump_cap    dump_p       vss                            sky130_fd_pr__cap_mim_m3_1   w=22.4   l=22.4                                                 $ 1 pF holds the dump during pulses
cw_dump_p         dump_p       vss          12f                                                                                                            $ 80 um along the eight units

* ------------------------------------------------------------------------------
* Integral pump dump follower
* ------------------------------------------------------------------------------

* The cascoded switches make the integral charge independent of dump_z, which
* only has to stay within their compliance. The sink takes five times the
* input, so a unit's full source current into the dump still leaves the
* follower on.
xfollow           vdd          vz           dump_z       vss  sky130_fd_pr__nfet_03v3_nvt w=10     l=0.5  nf=1      ad=2.9     as=2.9     pd=20.58   ps=20.58  $ binned native, near-zero Vgs over the window
xfollow_bias      dump_z       i_cp         vss          vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1  m=5 ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 100 uA
xdump_z_cap       dump_z       vss                                   sky130_fd_pr__cap_mim_m3_1  w=10     l=10                                                 $ 0.2 pF holds the dump during pulses

* ------------------------------------------------------------------------------
* Integral pump
* ------------------------------------------------------------------------------

xintegral         up_on        up_off       dn_on        dn_off       bias_p       bias_n       vz           dump_z       vdd          vss          cp_unit

* ------------------------------------------------------------------------------
* Proportional pump
* ------------------------------------------------------------------------------

xproportional0    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional1    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional2    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional3    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional4    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional5    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional6    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit
xproportional7    prop_up_on   prop_up_off  prop_dn_on   prop_dn_off  bias_p       bias_n       vp           dump_p       vdd          vss          cp_unit

.ends charge_pump

* ------------------------------------------------------------------------------
* bias.spice    beta-multiplier reference, mirrors and bias voltages
* ------------------------------------------------------------------------------

.subckt bias i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd vss

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------

* core mirror
xmp_core_a        vng        vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=32    l=2    nf=2   ad=9.28   as=9.28   pd=65.16   ps=65.16   $ 10 uA core, two 5 uA units at Vsg 1.1 V
xmp_core_b        vpg        vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=32    l=2    nf=2   ad=9.28   as=9.28   pd=65.16   ps=65.16

* weak-inversion pair
xmn_core_a        vng        vng        vss        vss  sky130_fd_pr__nfet_01v8     w=80    l=1    nf=8   ad=23.2   as=23.2   pd=164.64  ps=164.64  $ W/L 80 keeps 10 uA near weak inversion
xmn_core_b        vpg        vng        core_src   vss  sky130_fd_pr__nfet_01v8     w=640   l=1    nf=64  ad=185.6  as=185.6  pd=1317.12 ps=1317.12 $ K = 8 fingers of the unit
xr_core           core_src   vss        vss             sky130_fd_pr__res_high_po w=0.35 l=6.1 $ n*Vt*ln8 over 7.3 kOhm gives 10 uA

* start-up
* xmp_start_sense is gated by v_var, which stays near 0.3 V while the core is
* off and rises above vdd - |Vtp| once it runs, so no current is left flowing.
xmp_start_sense   start      v_var      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2    nf=1   ad=0.122  as=0.122  pd=1.42    ps=1.42    $ weak pull-up, off once v_var is up
xmn_start_clear   start      vng        vss        vss  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58    $ sinks 1 uA once the core runs
xmn_start         vpg        start      vss        vss  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58    $ pulls vpg down while the core is off

* ------------------------------------------------------------------------------
* CTAT current
* ------------------------------------------------------------------------------

xmp_ctat_bias     ctat_drive vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=16    l=2    nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58   $ 5 uA keeps the replica near threshold bias for the sense device
xmn_ctat_sense    ctat_drive ctat_res   vss        vss  sky130_fd_pr__nfet_01v8     w=160   l=1    nf=16  ad=46.4   as=46.4   pd=329.28  ps=329.28  $ weak inversion for a steep Vgs slope
xmn_ctat_follow   vpc        ctat_drive ctat_res   vss  sky130_fd_pr__nfet_01v8     w=10    l=1    nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58
xr_ctat           ctat_res   vss        vss             sky130_fd_pr__res_high_po w=0.35 l=46 $ 0.49 V over 46 kOhm gives 10 uA
xmp_ctat_diode    vpc        vpc        vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=2    nf=2   ad=9.28   as=9.28   pd=65.16   ps=65.16   $ low Vt leaves headroom above xr_ctat
xc_ctat           ctat_drive vss                        sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, dominant pole of the Vgs loop

* ------------------------------------------------------------------------------
* Sourced outputs
* ------------------------------------------------------------------------------

xmp_cp            i_cp       vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=64    l=2    nf=4   ad=18.56  as=18.56  pd=130.32  ps=130.32  $ 20 uA PTAT, four units
xmp_cml_q         i_cml_q    vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=64    l=2    nf=4   ad=18.56  as=18.56  pd=130.32  ps=130.32  $ 20 uA, four units
xmp_cml_fb        i_cml_fb   vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=64    l=2    nf=4   ad=18.56  as=18.56  pd=130.32  ps=130.32  $ 20 uA, four units
xmp_cmp_lf        i_cmp_lf   vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=16    l=2    nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58   $ 5 uA keeps the replica near threshold
xmp_cmp_vco       i_cmp_vco  vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=16    l=2    nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58   $ 5 uA keeps the replica near threshold

* ------------------------------------------------------------------------------
* Tail current
* ------------------------------------------------------------------------------

xmp_tail_ptat     tail_sum   vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=32    l=2    nf=2   ad=9.28   as=9.28   pd=65.16   ps=65.16   $ 10 uA PTAT
xmp_tail_ctat     tail_sum   vpc        vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=2    nf=2   ad=9.28   as=9.28   pd=65.16   ps=65.16   $ 10 uA CTAT, ratio sets the flat TC
xmn_tail_diode    tail_sum   tail_sum   vss        vss  sky130_fd_pr__nfet_01v8     w=8     l=2    nf=1   ad=2.32   as=2.32   pd=16.58   ps=16.58
xmn_tail          i_tail     tail_sum   vss        vss  sky130_fd_pr__nfet_01v8     w=8     l=2    nf=1   ad=2.32   as=2.32   pd=16.58   ps=16.58   $ 20 uA sunk, 1:1 with the diode

* ------------------------------------------------------------------------------
* Varactor bias
* ------------------------------------------------------------------------------

* With the tank swinging, the P branch's steepest slope lies about 0.1 V below
* the small-signal one and rises about 1.9 mV/K against the pfet threshold,
* and the larger swing at ff moves it a further 0.1 V down. Half a replica Vsg
* and a PTAT current alone give v_var about 2.4 mV/K, which puts that slope
* within 40 mV of vdd/2 at tt, ss and ff at the oscillator bench's tail code.
* The level scales with xr_var_top and xr_var_bottom against xr_core.

xmp_var_replica   replica    replica    vdd        vdd  sky130_fd_pr__pfet_01v8     w=10    l=0.5  nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58   $ same length as the varactors
xmn_var_sink      replica    vng        vss        vss  sky130_fd_pr__nfet_01v8     w=40    l=1    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32   $ 5 uA keeps the replica near threshold
xr_var_top        replica    v_var      vss             sky130_fd_pr__res_high_po w=0.35 l=209 $ equal halves give v_var = (vdd - Vsg)/2 + I*R/2
xr_var_bottom     v_var      vss        vss             sky130_fd_pr__res_high_po w=0.35 l=209
xmp_var_ptat      v_var      vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=17.92 l=2    nf=1   ad=5.197  as=5.197  pd=36.42   ps=36.42   $ 5.6 uA PTAT sets the slope
xc_var            v_var      vss                        sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* ------------------------------------------------------------------------------
* Swing threshold current
* ------------------------------------------------------------------------------

* v_swing is a current, flat over temperature as the tail's is, that the
* oscillator turns into its detector threshold above a replica follower.

xmp_swing_ptat    v_swing    vpg        vdd        vdd  sky130_fd_pr__pfet_01v8     w=16    l=2    nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58   $ 5 uA PTAT
xmp_swing_ctat    v_swing    vpc        vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=2    nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58   $ 5 uA CTAT, the tail's mix

* ------------------------------------------------------------------------------
* Voltage ladder
* ------------------------------------------------------------------------------

* 24 equal segments of 75 mV at 1.8 V. A tap is moved by swapping its node
* name with the ladder node at the new position.

xr_ladder01       vdd        ladder01   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder02       ladder01   ladder02   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder03       ladder02   ladder03   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder04       ladder03   ladder04   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder05       ladder04   ladder05   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder06       ladder05   ladder06   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder07       ladder06   ladder07   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder08       ladder07   ladder08   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder09       ladder08   ladder09   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder10       ladder09   v_clk      vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder11       v_clk      ladder11   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder12       ladder11   ladder12   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder13       ladder12   ladder13   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder14       ladder13   ladder14   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder15       ladder14   ladder15   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder16       ladder15   ladder16   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder17       ladder16   ladder17   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder18       ladder17   ladder18   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder19       ladder18   ladder19   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder20       ladder19   ladder20   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder21       ladder20   ladder21   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder22       ladder21   ladder22   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder23       ladder22   ladder23   vss             sky130_fd_pr__res_high_po w=0.35 l=14
xr_ladder24       ladder23   vss        vss             sky130_fd_pr__res_high_po w=0.35 l=14
xc_clk            v_clk      vss                        sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_vpg            vpg        vss        20f  $ 150 um gate net along the mirror row
cw_vng            vng        vss        8f   $ 60 um to the replica sink and start-up
cw_vpc            vpc        vss        6f   $ 40 um to the tail and varactor mirrors
cw_tail_sum       tail_sum   vss        3f   $ 20 um

.ends bias

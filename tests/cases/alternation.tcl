# ------------------------------------------------------------------------------
# alternation.tcl    period alternation of ref_buf and fb, blocks alone
# ------------------------------------------------------------------------------
# Run by hand with the sign-off environment of one corner set (SIGNOFF_HEADER,
# SIGNOFF_DIR, SIGNOFF_VDD and the rest). The blocks come from this checkout.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib pump.tcl]

set settings [dict create]
foreach {key name} {header SIGNOFF_HEADER dir SIGNOFF_DIR vdd SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    dict set settings $key $::env($name)
}
set vdd [dict get $settings vdd]

# ==============================================================================
# Deck
# ==============================================================================
# ref_buffer from a kit driver at 125 MHz, and feedback_divider from a 4 GHz
# tank of 0.6 V a side about vdd, each with the top level's loads.

set includes [join [lmap block {ref_buffer feedback_divider bias} {
    format {.include "%s"} [file join $root blocks $block.spice]
}] "\n"]
set deck [string map [list @HEADER@ [dict get $settings header] @BLOCKS@ $includes @VDD@ $vdd] {* alternation    ref_buffer and feedback_divider alone
.include "@HEADER@"
@BLOCKS@
.options method=trap
.param vdd = @VDD@
vdd          vdd      0        {vdd}

* bias and its unused outputs
xbias        i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
vcp          i_cp     0        0
vtail        i_tail   vdd      0
vcml_q       i_cml_q  0        0
vcmp_lf      i_cmp_lf 0        0
vcmp_vco     i_cmp_vco 0       0

* reference receiver
vref_src     ref_src  0        pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
xref_drive   ref_src  0 0 vdd vdd ref_in sky130_fd_sc_hd__buf_2
xref         ref_in   ref_buf  ref_half vdd 0 ref_buffer
cw_ref_buf   ref_buf  0        8f
cpfd_ref     ref_buf  0        5f
cw_ref_half  ref_half 0        10f

* feedback divider on a driven tank
vtank_p      tank_src_p 0      sin({vdd} 0.6 4g 0 0 0)
vtank_n      tank_src_n 0      sin({vdd} 0.6 4g 0 0 180)
rtank_p      tank_src_p tank_p 100
rtank_n      tank_src_n tank_n 100
xfbdiv       tank_p tank_n i_cml_fb v_clk fb tap vdd 0 feedback_divider
cw_fb        fb       0        30f
cpfd_fb      fb       0        5f
cw_tap       tap      0        20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_buf) v(fb)
tran 2p 130n 0 5p
wrdata alternation.txt v(ref_buf) v(fb)
echo alternation_done
.endc
.end
}]

set output [spice::run $settings alternation $deck]

# ==============================================================================
# Figures
# ==============================================================================
# Edges after 40 ns, once the divider has settled into its count.

set table [edges::read_table [file join [dict get $settings dir] alternation.txt]]
set times [dict get $table time]
foreach {name vector} {ref v(ref_buf) fb v(fb)} {
    set settled {}
    foreach edge [edges::rising $times [dict get $table $vector] [expr {$vdd / 2.0}]] {
        if {$edge > 40e-9} {
            lappend settled $edge
        }
    }
    puts [format "${name}_alternation_ps = %.3f" [expr {[pump::alternation $settled] * 1e12}]]
}

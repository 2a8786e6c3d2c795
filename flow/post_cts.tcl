# ---------------------------------------------------------------------------
# post_cts.tcl   clock tree cut back to its root buffer
# ---------------------------------------------------------------------------
# Every register but the reset synchroniser sits behind a gate cell, so CLK
# has six loads. The tree builder still gives them a root and two leaf
# buffers, which at the slow corner left the gated outputs past their half
# cycle and drew about 80 uA at 500 MHz. Each leaf's loads are moved onto
# the root's net and the leaf is deleted. remove_buffers is not used, since
# it also took out every port buffer.
set block [ord::get_db_block]
set leaves {}
foreach inst [$block getInsts] {
    if { [string match clkbuf_*_f_CLK [$inst getName]] } {
        lappend leaves $inst
    }
}
if { [llength $leaves] == 0 } {
    error "post_cts.tcl: the tree has no leaf buffers to remove"
}

foreach leaf $leaves {
    set input  [[$leaf findITerm A] getNet]
    set output [[$leaf findITerm X] getNet]
    foreach pin [$output getITerms] {
        if { [$pin getInst] != $leaf } {
            $pin disconnect
            $pin connect $input
        }
    }
    puts "post_cts.tcl: removed [$leaf getName]"
    odb::dbInst_destroy $leaf
    odb::dbNet_destroy $output
}
estimate_parasitics -placement

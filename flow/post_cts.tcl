# ---------------------------------------------------------------------------
# post_cts.tcl   clock tree taken out, CLK drives the gate cells
# ---------------------------------------------------------------------------
# Every register sits behind one of four kit gate cells, and CLK drives
# those alone. The tree builder still gives them a root and two leaf
# buffers, which at the slow corner left the gated outputs past their half
# cycle and drew about 80 uA at 500 MHz, and the root alone drew 23 uA. The
# buffers' loads are moved onto their input nets and the buffers deleted.
# remove_buffers is not used, since it also took out every port buffer.
set block [ord::get_db_block]
set buffers {}
foreach inst [$block getInsts] {
    if { [string match clkbuf_* [$inst getName]] } {
        lappend buffers $inst
    }
}
if { [llength $buffers] == 0 } {
    error "post_cts.tcl: the tree has no buffers to remove"
}

foreach buffer $buffers {
    set input  [[$buffer findITerm A] getNet]
    set output [[$buffer findITerm X] getNet]
    foreach pin [$output getITerms] {
        if { [$pin getInst] != $buffer } {
            $pin disconnect
            $pin connect $input
        }
    }
    puts "post_cts.tcl: removed [$buffer getName]"
    odb::dbInst_destroy $buffer
    odb::dbNet_destroy $output
}
estimate_parasitics -placement

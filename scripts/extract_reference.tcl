# Extracts a platform cell from the sky130hs GDS into a flat SPICE netlist,
# with the options that signoff extract uses for our cells (coupling
# capacitance, no resistance), so that both flops see the same extraction.
#   cd build/reference && CELL=sky130_fd_sc_hs__dfxtp_1 \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../scripts/extract_reference.tcl
# Writes CELL.spice in the working folder, with the kit's port order.

crashbackups stop
drc off

proc fail {message} {
    puts stderr "extract_reference: $message"
    exit 1
}

set cell $::env(CELL)
set gds $::env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
if {![file readable $gds]} { fail "cannot read $gds" }

# The kit orders a flop's ports as its Verilog does; Magic orders them by label.
set order [dict create \
    sky130_fd_sc_hs__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} \
    sky130_fd_sc_hs__dfxtp_2 {CLK D VGND VNB VPB VPWR Q}]
if {![dict exists $order $cell]} { fail "no port order known for $cell" }

gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} { fail "$cell is not in $gds" }
load $cell
select top cell
expand

# extraction
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.magic.spice

# the kit's port order on the .subckt line
set in [open $cell.magic.spice r]
set text [read $in]
close $in
set wanted [dict get $order $cell]
set lines {}
set found 0
foreach line [split $text \n] {
    if {[regexp "^\\.subckt $cell (.*)$" $line -> ports]} {
        if {[lsort $ports] ne [lsort $wanted]} { fail "ports '$ports' are not '$wanted'" }
        set line ".subckt $cell $wanted"
        set found 1
    }
    lappend lines $line
}
if {!$found} { fail "no .subckt $cell line in $cell.magic.spice" }
set out [open $cell.spice w]
puts -nonewline $out "* $cell, extracted by Magic from the sky130hs GDS by scripts/extract_reference.tcl\n"
puts -nonewline $out [join $lines \n]
close $out
file delete $cell.magic.spice
puts "wrote $cell.spice"
quit -noprompt

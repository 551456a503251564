# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pex.tcl < /dev/null
crashbackups stop
drc off

set root [file normalize [file join [file dirname [info script]] ..]]
set cell legrim_int1
set out [file join $root build pex]

if {[catch {
    file mkdir $out
    cd $out

    # port order of the schematic's subckt line
    set handle [open [file join $root circuits $cell.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} { error "no subckt line in the schematic" }

    # the drawn cell flattened under its own name, so that inner labels land on its paint
    gds read [file join $root build gds $cell.gds]
    if {[lsearch [cellname list allcells] $cell] < 0} { error "no cell $cell in the GDS" }
    cellname rename $cell ${cell}_drawn
    load ${cell}_drawn
    flatten $cell
    load $cell
    select top cell
    port makeall
    set index 1
    foreach port $ports {
        if {[catch {port $port index $index}]} { error "no port $port in the layout" }
        incr index
    }

    # inner nets named as the schematic's flattened nets (xota_tail), one met2 point each
    set handle [open [file join $root build gds $cell.nets]]
    set count 0
    foreach line [split [read $handle] "\n"] {
        if {$line eq ""} { continue }
        if {[llength $line] != 3} { error "unreadable line in $cell.nets: $line" }
        lassign $line net x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c metal2
        incr count
    }
    close $handle
    if {$count == 0} { error "no inner nets in $cell.nets" }

    extract no resistance
    extract do aliases
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    # parallel fingers are merged afterwards, where their junctions are kept
    ext2spice merge none
    ext2spice format ngspice
    ext2spice -o $cell.magic.spice

    # a net that Magic had to name itself has no label, so benches could not probe it
    set handle [open $cell.magic.spice]
    set netlist [read $handle]
    close $handle
    if {[regexp {\S+#} $netlist unnamed]} { error "unnamed net $unnamed in the extraction" }
} problem]} {
    puts stderr "pex: $problem"
    exit 1
}
quit -noprompt

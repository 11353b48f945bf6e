# ----------------------------------------------------------------------------
# extract_cell.tcl  Magic extraction of one kit cell
# ----------------------------------------------------------------------------
set gds         {@gds}
set cell        @cell
set ports       {@ports}
set parasitics  @parasitics
set lumped      {@lumped}
set distributed {@distributed}

proc fail {message} {
    puts stderr "EXTRACT ERROR: $message"
    exit 2
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    fail "$cell not found in $gds"
}
load $cell
select top cell

# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------
# Ports are numbered as in the kit netlist.  A pin label that GDS input left
# without a port is made into one, and every index is first moved past the
# kit's count so that no two ports share an index while they are renumbered.
foreach name $ports {
    if {[port $name index -quiet] eq ""} {
        if {[catch {goto $name} layer] || $layer eq ""} {
            fail "port $name of $cell has no label in the layout"
        }
        port make
    }
}
set index [expr {[port last] + [llength $ports] + 1}]
foreach name $ports {
    port $name index $index
    incr index
}
set index 1
foreach name $ports {
    port $name index $index
    incr index
}
set extras {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {set index [port $index next]} {
    set name [port $index name -quiet]
    if {$name ne "" && [lsearch -exact $ports $name] < 0} {
        lappend extras $name
    }
}
if {[llength $extras] > 0} {
    fail "ports of $cell not in the kit netlist: $extras"
}

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
extract style ngspice()
extract do capacitance
extract do coupling
extract all

ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o $lumped

# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------
if {$parasitics eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o $distributed
}

quit -noprompt

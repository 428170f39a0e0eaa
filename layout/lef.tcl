# magic -dnull -noconsole -rcfile sky130A.magicrc layout/lef.tcl CELL GDS SCHEMATIC LEF [PORT=CLASS/USE ...]

proc fail {msg} {
    puts stderr "lef.tcl: $msg"
    exit 1
}

# the .subckt line's ports, in order
proc subckt_ports {path cell} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [lindex [split $line "\$;"] 0]]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} break
                lappend ports $word
            }
            return $ports
        }
    }
    fail "no .subckt $cell in $path"
}

# the script's own arguments follow it on Magic's command line
set at [lsearch -glob $argv *lef.tcl]
set args [lrange $argv [expr {$at + 1}] end]
if {[llength $args] < 4} {
    fail "usage: lef.tcl CELL GDS SCHEMATIC LEF \[PORT=CLASS/USE ...\]"
}
lassign $args cell gds schematic lef
# unnamed ports: logic inputs
set kind [dict create]
foreach pair [lrange $args 4 end] {
    if {![regexp {^([^=]+)=(input|output|bidirectional)/(signal|analog|power|ground|clock)$} $pair -> port class use]} {
        fail "bad port kind '$pair' (PORT=input|output|bidirectional/signal|analog|power|ground|clock)"
    }
    dict set kind $port [list $class $use]
}

if {[catch {
    gds read $gds
    load $cell
    select top cell
    set ports [subckt_ports $schematic $cell]
    foreach port [dict keys $kind] {
        if {$port ni $ports} { fail "$port is no port of $cell in $schematic" }
    }
    # every label of the top cell a port, those of one name one port;
    # labels of inner nets back to labels
    port makeall
    set labelled {}
    for {set i 1} {$i <= [port last]} {incr i} {
        if {![catch {port $i name} name]} { lappend labelled $name }
    }
    foreach name $labelled {
        if {$name ni $ports} {
            while {[port $name exists] eq 1} { port $name remove }
        }
    }
    foreach port $ports {
        if {[port $port exists] ne 1} { fail "$cell has no label $port in its top cell" }
        port $port index [expr {[llength $ports] + [lsearch $ports $port] + 1}]
    }
    # numbered in the .subckt line's order
    set index 1
    foreach port $ports {
        lassign {input signal} class use
        if {[dict exists $kind $port]} { lassign [dict get $kind $port] class use }
        port $port index $index
        port $port class $class
        port $port use $use
        incr index
    }
    # pins are the labelled edge metal; all else, on every layer drawn, one obstruction
    file mkdir [file dirname $lef]
    lef write $lef -hide
} msg]} {
    fail $msg
}
if {![file exists $lef]} { fail "Magic wrote no $lef" }
quit -noprompt

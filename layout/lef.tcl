proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

# PORTS FROM THE SCHEMATIC
# The .subckt line gives the order and the *.PININFO line right after it the direction of each port
proc pininfo {path cell} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        fail "no .subckt $cell in $path"
    }

    set ports [lrange $words 2 end]
    set next [expr {$start + 1}]
    while {[string index [string trimleft [lindex $lines $next]] 0] eq "+"} {
        lappend ports {*}[regexp -all -inline {\S+} [string range [string trimleft [lindex $lines $next]] 1 end]]
        incr next
    }
    set words [regexp -all -inline {\S+} [lindex $lines $next]]
    if {[string toupper [lindex $words 0]] ne "*.PININFO"} {
        fail "no *.PININFO line right after .subckt $cell in $path"
    }

    set types [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([^:]+):([IOBPG])$} $word -> name type]} {
            fail "unreadable *.PININFO entry '$word' in $path"
        }
        if {[dict exists $types $name]} {
            fail "$name twice on the *.PININFO line in $path"
        }
        dict set types $name $type
    }
    if {[lsort $ports] ne [lsort [dict keys $types]]} {
        fail "the *.PININFO line ([dict keys $types]) does not list the ports of .subckt $cell ($ports)"
    }

    set result {}
    foreach name $ports {
        lappend result $name [dict get $types $name]
    }
    return $result
}

if {[catch {
    foreach variable {CELL GDS SCHEMATIC LEF} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            fail "$variable is not set"
        }
    }
    set cell $::env(CELL)
    set ports [pininfo $::env(SCHEMATIC) $cell]

    # LAYOUT
    if {![file isfile $::env(GDS)]} {
        fail "no layout $::env(GDS)"
    }
    gds read $::env(GDS)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "no cell $cell in $::env(GDS)"
    }
    load $cell
    select top cell

    set drawn {}
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        if {![catch {port $index name} name] && $name ne ""} {
            lappend drawn $name
        }
    }
    if {[lsort $drawn] ne [lsort [dict keys $ports]]} {
        fail "the pins drawn in $cell ($drawn) are not the ports of its schematic ([dict keys $ports])"
    }

    # PIN DIRECTION, USE AND ORDER
    set order 1
    dict for {name type} $ports {
        switch $type {
            I {set class input; set use signal}
            O {set class output; set use signal}
            B {set class bidirectional; set use signal}
            P {set class bidirectional; set use power}
            G {set class bidirectional; set use ground}
        }
        port $name class $class
        port $name use $use
        port $name index $order
        if {[port $name class] ne $class || [port $name use] ne $use || [port $name index] != $order} {
            fail "$name did not take class $class, use $use and index $order"
        }
        incr order
    }

    # ABSTRACT
    # -pinonly keeps each pin to its labelled shape, and -hide covers the rest of every layer
    file mkdir [file dirname $::env(LEF)]
    lef write $::env(LEF) -hide -pinonly
    if {![file isfile $::env(LEF)]} {
        fail "Magic wrote no $::env(LEF)"
    }
} message]} {
    fail $message
}

quit -noprompt

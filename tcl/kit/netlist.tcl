package require Tcl 8.6
namespace eval netlist {}

# Subcircuit as the kit has it
proc netlist::extract {path cell} {
    set channel [open $path r]
    set lines {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+${cell}\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} break
        }
    }
    close $channel
    if {!$inside} {
        error "unknown cell $cell: no subcircuit in $path"
    }
    if {![regexp -nocase {^\.ends} [lindex $lines end]]} {
        error "subcircuit $cell in $path has no .ends"
    }
    return [join $lines \n]\n
}

# Ports of the subcircuit line
proc netlist::ports {text} {
    if {![regexp -nocase -line {^\.subckt\s.*$} $text first]} {
        error "netlist has no .subckt line"
    }
    set words [regexp -all -inline {\S+} $first]
    set ports {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0} break
        lappend ports $word
    }
    return $ports
}

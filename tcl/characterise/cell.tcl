package require Tcl 8.6
namespace eval cell {}

# SET-UP

proc cell::context {root corner} {
    set header [kit::header [kit::file_of $corner liberty]]
    return [dict create root $root corner $corner header $header \
        models [kit::model_lines $corner] model_files [kit::model_files $corner] \
        ngspice [kit::ngspice_version] \
        models_fingerprint [kit::model_fingerprint $corner] \
        code [cache::code_digest $root]]
}

proc cell::cache_context {context} {
    return [dict create ngspice [dict get $context ngspice] \
        spiceinit [run::spiceinit] \
        models [dict get $context models_fingerprint] \
        code [dict get $context code] \
        model_files [dict get $context model_files]]
}

proc cell::netlist_path {root cell} {
    return [file join $root build netlists $cell.sp]
}

# Pins, output and events
proc cell::describe {context name} {
    set root [dict get $context root]
    set corner [dict get $context corner]
    if {[dict exists $corner cells $name]} {
        set function [dict get $corner cells $name function]
        set vdd [dict get $corner vdd]
    } elseif {[dict exists $corner chains $name] || [dict exists $corner references $name]} {
        # Inverters in even count follow their input
        set function [expr {[dict get [chain::entry $corner $name] stages] % 2 ? "!A" : "A"}]
        set vdd [chain::supply $corner $name]
    } else {
        error "unknown cell $name: not in the corner's cell or chain list"
    }
    set path [cell::netlist_path $root $name]
    if {![file isfile $path]} {
        error "netlist of $name missing: $path (run bin/isupply netlists [dict get $corner name])"
    }
    set text [files::read $path]

    # Inputs named by the function
    set ports [netlist::ports $text]
    set signals [lsearch -all -inline -not -regexp $ports {^(VPWR|VGND|VPB|VNB)$}]
    set named [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    set inputs {}
    set outputs {}
    foreach port $signals {
        if {$port in $named} {
            lappend inputs $port
        } else {
            lappend outputs $port
        }
    }
    if {[llength $outputs] != 1} {
        error "cell $name has outputs {$outputs}; one output is supported"
    }
    return [dict create name $name netlist $path subcircuit $text ports $ports inputs $inputs \
        output [lindex $outputs 0] function $function vdd $vdd \
        events [logic::events $function $inputs]]
}

proc cell::arcs {description} {
    return [lmap event [dict get $description events] {
        expr {[dict get $event kind] eq "arc" ? $event : [continue]}
    }]
}

# Run a pass, note deck keys
proc cell::run {context state_variable jobs} {
    upvar 1 $state_variable state
    set results [run::jobs [dict get $context root] [dict get $context corner name] \
        [cell::cache_context $context] $jobs]
    dict for {name result} $results {
        set cell [dict get $result identity cell]
        # Unseen points stay out of the library's deck hash, since no table
        # holds them
        if {![string match *unseen* [dict get $result identity pass]]} {
            dict update state keys keys {
                dict lappend keys $cell [dict get $result key]
            }
        }
        # ngspice CPU by kind of pass
        set pass [regsub {[0-9]+$} [regsub {^coarse-.*$} [dict get $result identity pass] coarse] ""]
        if {[string match *profile-unseen* [dict get $result identity pass]]} {
            set pass profile-unseen
        }
        set seconds [dict get $result cpu]
        if {[dict exists $state cpu $cell $pass]} {
            set seconds [expr {$seconds + [dict get $state cpu $cell $pass]}]
        }
        dict set state cpu $cell $pass $seconds
    }
    return $results
}

# THE DRIVER

# Each pass runs the jobs of all cells together, so that the cores stay
# busy while one cell has few jobs left.
proc cell::characterise {context names} {
    set state [dict create descriptions {} tables {} tested {} misses {} keys {} coarse {} overrides {} cpu {}]
    foreach name $names {
        dict set state descriptions $name [cell::describe $context $name]
    }
    load::pass $context state
    step::pass $context state
    grid::pass $context state
    refine::pass $context state
    unseen::pass $context state
    unseen::profile_pass $context state
    return [cell::results $state]
}

# Tables, standing misses, keys
proc cell::results {state} {
    set output [dict create]
    dict for {name description} [dict get $state descriptions] {
        set events {}
        foreach event [dict get $description events] {
            dict set event table [dict get $state tables [job::name [job::identity $description $event base]]]
            lappend events $event
        }
        dict set description events $events
        # Misses whose centre joined no index
        set standing {}
        if {[dict exists $state misses $name]} {
            foreach miss [dict get $state misses $name] {
                lassign [dict get $description index [dict get $miss pin]] pin_slews pin_loads
                if {[grid::key [dict get $miss slew]] ni $pin_slews && [grid::key [dict get $miss load]] ni $pin_loads} {
                    lappend standing $miss
                }
            }
        }
        dict set description misses $standing
        dict set description deck_keys [lsort -unique [dict get $state keys $name]]
        dict set description cpu [dict get $state cpu $name]
        dict set output $name $description
    }
    return $output
}

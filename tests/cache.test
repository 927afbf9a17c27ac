package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit characterise/measure run/cache run/run} {
    source [file join $project tcl $part.tcl]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set cache_root [file normalize [exec mktemp -d /tmp/isupply-cache.XXXXXX]]
foreach folder {bin tcl} {
    file link -symbolic [file join $cache_root $folder] [file join $project $folder]
}
set netlist [file join $cache_root netlist.sp]
write_text $netlist ".subckt cell a y\n.ends\n"

set deck "* key deck\n.include /models/fet.spice\n.include $netlist\n.end\n"
set settings {kind transient points {{slew 1e-11 load 1e-15}}}
set context {ngspice ngspice-45 spiceinit "set num_threads=1" models fingerprint-1 code digest-1 model_files /models/fet.spice}
set base [cache::key $deck $settings $context]

# KEYS

test cache-key-1 {stable when nothing changes} -body {
    write_text $netlist ".subckt cell a y\n.ends\n"
    set reordered [dict create model_files /models/fet.spice code digest-1 \
        models fingerprint-1 spiceinit "set num_threads=1" ngspice ngspice-45]
    list [expr {[cache::key $deck $settings $context] eq $base}] \
        [expr {[cache::key $deck $settings $reordered] eq $base}]
} -result {1 1}

test cache-key-2 {deck text} -body {
    expr {[cache::key [string map {key changed} $deck] $settings $context] ne $base}
} -result 1

test cache-key-3 {settings} -body {
    expr {[cache::key $deck {kind transient points {{slew 2e-11 load 1e-15}}} $context] ne $base}
} -result 1

test cache-key-4 {ngspice version, settings file, model fingerprint, code digest} -body {
    lmap {name value} {ngspice ngspice-44 spiceinit "set num_threads=2" models fingerprint-2 code digest-2} {
        expr {[cache::key $deck $settings [dict replace $context $name $value]] ne $base}
    }
} -result {1 1 1 1}

test cache-key-5 {content of an included netlist} -body {
    write_text $netlist ".subckt cell a y\nr1 a y 1k\n.ends\n"
    set changed [cache::key $deck $settings $context]
    write_text $netlist ".subckt cell a y\n.ends\n"
    list [expr {$changed ne $base}] [expr {[cache::key $deck $settings $context] eq $base}]
} -result {1 1}

test cache-key-6 {code digest follows the reducing code} -body {
    set copy [file join $cache_root copy]
    foreach path $cache::reducing_files {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $project $path] [file join $copy $path]
    }
    set before [cache::code_digest $copy]
    set channel [open [file join $copy tcl characterise reduce.tcl] a]
    puts $channel "# changed"
    close $channel
    list [expr {$before eq [cache::code_digest $project]}] [expr {$before ne [cache::code_digest $copy]}]
} -result {1 1}

# Every file that the reduction sources, followed through nested sources in
# a child interpreter
proc record_source {child path} {
    lappend ::sources_seen [file normalize $path]
    interp invokehidden $child source $path
}

proc reduction_sources {project} {
    set ::sources_seen {}
    set child [interp create]
    interp hide $child source
    interp alias $child source {} record_source $child
    interp eval $child [list set argv0 test]
    interp invokehidden $child source [file join $project tcl characterise reduce.tcl]
    interp delete $child
    set files [list tcl/characterise/reduce.tcl]
    foreach path $::sources_seen {
        lappend files [string range $path [string length $project/] end]
    }
    return [lsort -unique $files]
}

test cache-code-1 {the code digest covers every file that the reduction sources} -body {
    set missing {}
    foreach path [reduction_sources $project] {
        if {$path ni $cache::reducing_files} {
            lappend missing $path
        }
    }
    set missing
} -result {}

test cache-code-2 {a file sourced by the reduction and left out of the list is found} -setup {
    set saved $cache::reducing_files
    set cache::reducing_files [lsearch -all -inline -not $saved tcl/run/files.tcl]
} -body {
    lmap path [reduction_sources $project] {
        expr {$path in $cache::reducing_files ? [continue] : $path}
    }
} -cleanup {
    set cache::reducing_files $saved
} -result tcl/run/files.tcl

# BROKEN DECK

test cache-broken-1 {a broken deck fails naming its folder and leaves no entry} -body {
    set channel [open [file join $project tests cases broken_deck.sp] r]
    set broken [read $channel]
    close $channel
    set job [dict create name broken identity {cell broken pass base} deck $broken settings \
        {kind transient vdd 1.8 points {{edge rise output_edge rise slew 5e-11 load 1e-15 stop 2e-10}}}]
    set run_context [dict replace $context ngspice [kit::ngspice_version]]
    set code [catch {run::jobs $cache_root tt $run_context [list $job]} message]
    set folder [file join $cache_root build run tt broken]
    list $code [string match "*$folder: ngspice exited with status 1*" $message] \
        [glob -nocomplain -directory [file join $cache_root build cache] */*]
} -result {1 1 {}}

# ENTRIES

test cache-lookup-1 {a missing entry is empty} -body {
    cache::lookup [file join $cache_root entries] [string repeat 0 64]
} -result {}

test cache-lookup-2 {an entry reads back} -body {
    cache::store [file join $cache_root entries] $base {points {{delay 1e-11}} ngspice ngspice-45}
    cache::lookup [file join $cache_root entries] $base
} -result "points {{delay 1e-11}} ngspice ngspice-45\n"

test cache-lookup-3 {an entry that is no dict} -body {
    set key [string repeat a 64]
    cache::store [file join $cache_root entries] $key "points \{\{delay 1e-11\}"
    cache::lookup [file join $cache_root entries] $key
} -returnCodes error -match glob -result {garbled cache entry *}

test cache-lookup-4 {an entry without points} -body {
    set key [string repeat b 64]
    cache::store [file join $cache_root entries] $key {ngspice ngspice-45}
    cache::lookup [file join $cache_root entries] $key
} -returnCodes error -match glob -result {garbled cache entry *}

file delete -force $cache_root
cleanupTests

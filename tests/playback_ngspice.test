package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl characterise reduce.tcl]
foreach part {run/deck run/run kit/kit kit/corner profiles/library profiles/reconstruct profiles/judge profiles/playback profiles/replay} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases profiles_synthetic.tcl]

set playback_ngspice_corner [corner::read $project tt]
set playback_ngspice_bounds [dict get $playback_ngspice_corner playback]
set playback_ngspice_context [dict create lead [dict get $playback_ngspice_corner window lead]]

# REBUILT PROFILE

# The smooth two lobes of tests/reconstruct.test, of opposite sign, rebuilt
# off the grid in both axes
set playback_ngspice_slew 31e-12
set playback_ngspice_load 4.2e-15
set playback_ngspice_event [synthetic_event {10e-12 100e-12 1000e-12} {1e-15 10e-15 100e-15} smooth_lobes]
set playback_ngspice_rebuilt [profiles::reconstruct $playback_ngspice_event VPWR \
    [profiles::shapes $playback_ngspice_event VPWR] $playback_ngspice_slew $playback_ngspice_load]
lassign [dict get $playback_ngspice_rebuilt waveform] playback_ngspice_times playback_ngspice_currents

# The rebuilt profile and the same times 1000, as entries of one job
proc playback_ngspice_entries {} {
    global playback_ngspice_slew playback_ngspice_load playback_ngspice_times playback_ngspice_currents
    set scaled [lmap current $playback_ngspice_currents {expr {1000.0 * $current}}]
    return [list \
        [list VPWR $playback_ngspice_slew $playback_ngspice_load $playback_ngspice_times $playback_ngspice_currents] \
        [list VPWR $playback_ngspice_slew $playback_ngspice_load $playback_ngspice_times $scaled]]
}

# PLAYBACK IN NGSPICE

set playback_ngspice_root [file normalize [exec mktemp -d /tmp/isupply-playback.XXXXXX]]
set playback_ngspice_count 0

# A job folder as run::jobs writes it and bin/run-job leaves it for the
# reducer, ngspice timed in user and system seconds
proc playback_ngspice_run {entries} {
    global project playback_ngspice_context playback_ngspice_root
    set job [playback::job $project $playback_ngspice_context cell_x/A/B1/rise 1.8 $entries]
    set folder [file join $playback_ngspice_root [incr ::playback_ngspice_count]]
    files::write [file join $folder deck.sp] [dict get $job deck]
    files::write [file join $folder .spiceinit] [run::spiceinit]
    files::write [file join $folder job.tcl] [dict merge [dict get $job settings] \
        [dict create key none cache [file join $playback_ngspice_root cache] ngspice [kit::ngspice_version]]]
    exec bash -c {
        cd "$1" || exit 1
        TIMEFORMAT='%3U %3S'
        { time OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1; } 2> ngspice.cpu
        echo $? > ngspice.status
    } bash $folder
    return $folder
}

# Both played sources, run and reduced once for the tests that read them
proc playback_ngspice_played {} {
    if {![info exists ::playback_ngspice_played]} {
        set ::playback_ngspice_played [dict get [playback::reduce_job [playback_ngspice_run [playback_ngspice_entries]]] points]
    }
    return $::playback_ngspice_played
}

# The rebuilt profile's own samples as one side of the judgment
proc playback_ngspice_samples_side {} {
    global playback_ngspice_times playback_ngspice_currents playback_ngspice_context
    set profile [profiles::extract_rail $playback_ngspice_times $playback_ngspice_currents 1.8 \
        [dict get $playback_ngspice_context lead]]
    dict unset profile shape
    return [dict create positive [expr {max(0.0, [tcl::mathfunc::max {*}$playback_ngspice_currents])}] \
        negative [expr {min(0.0, [tcl::mathfunc::min {*}$playback_ngspice_currents])}] \
        charge [measure::trapezoid $playback_ngspice_times $playback_ngspice_currents] profile $profile]
}

proc playback_ngspice_zero_times {points} {
    lmap point $points {expr {[dict get $point kind] eq "Z" ? [dict get $point time] : [continue]}}
}

test playback-ngspice-1 {ngspice's peaks and charge within 0.5 % of the Tcl samples' extremes and trapezoid} -body {
    set played [lindex [playback_ngspice_played] 0]
    set samples [playback_ngspice_samples_side]
    lmap key {positive negative charge} {
        set off [expr {100.0 * abs([dict get $played $key] / [dict get $samples $key] - 1)}]
        puts [format "playback-ngspice-1: %s %.3g against %.3g in the Tcl samples, %.2g %% off" \
            $key [dict get $played $key] [dict get $samples $key] $off]
        expr {$off <= 0.5}
    }
} -result {1 1 1}

# The played times come back from the window's start, which is the rebuilt
# profile's start
test playback-ngspice-2 {the played waveform's zero points are the rebuilt profile's within 1e-3 ps} -body {
    set profile [dict get [lindex [playback_ngspice_played] 0] profile]
    set played [playback_ngspice_zero_times [dict get $profile points]]
    set rebuilt [playback_ngspice_zero_times [dict get $playback_ngspice_rebuilt points]]
    set differences [lmap time $played expected $rebuilt {expr {abs($time - $expected)}}]
    puts [format "playback-ngspice-2: zero points %s ps off" [lmap difference $differences {format %.2g [expr {$difference * 1e12}]}]]
    list [llength $played] [llength $rebuilt] [lmap difference $differences {expr {$difference <= 1e-15}}] \
        [expr {abs([dict get $profile start] - [dict get $playback_ngspice_rebuilt start]) <= 1e-15}]
} -result {2 2 {1 1} 1}

test playback-ngspice-3 {the played profile passes the judgment against its own Tcl samples} -body {
    set judgment [playback::judge [playback_ngspice_samples_side] [lindex [playback_ngspice_played] 0] $playback_ngspice_bounds]
    puts [format "playback-ngspice-3: worst %s at %.2g of its bound" [dict get $judgment worst name] [dict get $judgment worst ratio]]
    dict get $judgment pass
} -result 1

# Scaling moves no zero point, so the times pass and every peak and charge
# fails
test playback-ngspice-4 {the profile times 1000 fails against the first, worst on the positive peak} -body {
    lassign [playback_ngspice_played] first scaled
    set judgment [playback::judge $first $scaled $playback_ngspice_bounds]
    set failed [lmap figure [dict get $judgment figures] {
        expr {abs([dict get $figure error]) > [dict get $figure bound] ? [dict get $figure name] : [continue]}
    }]
    list [dict get $judgment pass] [dict get $judgment worst name] $failed
} -result {0 {positive peak} {{positive peak} {negative peak} charge {lobe 1 charge}}}

test playback-ngspice-5 {a job without its ngspice output file fails} -body {
    set folder [playback_ngspice_run [lrange [playback_ngspice_entries] 0 0]]
    file delete [file join $folder playback]
    playback::reduce_job $folder
} -returnCodes error -match glob -result {waveform file missing: */playback}

file delete -force $playback_ngspice_root
cleanupTests

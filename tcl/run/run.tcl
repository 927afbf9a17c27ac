package require Tcl 8.6
namespace eval run {}

# Parallel jobs
proc run::job_count {} {
    if {[info exists ::env(ISUPPLY_JOBS)] && $::env(ISUPPLY_JOBS) ne ""} {
        set count $::env(ISUPPLY_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "ISUPPLY_JOBS must be a whole number above 0, not '$count'"
        }
        return $count
    }
    return [exec nproc]
}

# Kit settings, one thread
proc run::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# Run folders of a corner
proc run::folder {root corner} {
    return [file join $root build run $corner]
}

# A failed job leaves no cache entry, and the pass stops naming its folder
proc run::jobs {root corner context jobs} {
    set cache_folder [file join $root build cache]
    # Cache hits and run folders
    set results [dict create]
    set pending {}
    foreach job $jobs {
        set name [dict get $job name]
        set settings [dict get $job settings]
        set key [cache::key [dict get $job deck] $settings $context]
        set known [dict create key $key identity [dict get $job identity]]
        set cached [cache::lookup $cache_folder $key]
        if {$cached ne ""} {
            dict set results $name [dict merge $cached $known]
            continue
        }
        set folder [file join [run::folder $root $corner] $name]
        file delete -force $folder
        files::write [file join $folder deck.sp] [dict get $job deck]
        files::write [file join $folder .spiceinit] [run::spiceinit]
        dict set settings key $key
        dict set settings cache $cache_folder
        dict set settings ngspice [dict get $context ngspice]
        files::write [file join $folder job.tcl] $settings
        if {[dict exists $job reducer]} {
            files::write [file join $folder reducer] [dict get $job reducer]\n
        }
        lappend pending [list $name $known $folder]
    }
    if {[llength $pending] == 0} {
        return $results
    }

    # One make target a job
    set script [file join $root bin run-job]
    set targets [lmap entry $pending {string cat [lindex $entry 2] /done}]
    set makefile "SHELL := /bin/bash\n.PHONY: all\nall: [join $targets { }]\n"
    foreach entry $pending {
        set folder [lindex $entry 2]
        append makefile "$folder/done:\n\t@bash $script $folder\n"
    }
    set jobs_file [file join [run::folder $root $corner] jobs.mk]
    files::write $jobs_file $makefile
    set count [run::job_count]
    puts "running [llength $pending] ngspice jobs on $count cores"
    catch {exec make -k -j $count -f $jobs_file >@ stdout 2>@ stderr}

    # Results and failures
    set failed {}
    foreach entry $pending {
        lassign $entry name known folder
        set result [cache::lookup $cache_folder [dict get $known key]]
        if {$result eq ""} {
            set reason "no result"
            if {[file isfile $folder/failed]} {
                set reason [string trim [files::read $folder/failed]]
            }
            lappend failed "$folder: $reason"
        } else {
            dict set results $name [dict merge $result $known]
        }
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] ngspice jobs failed:\n[join $failed \n]"
    }
    return $results
}

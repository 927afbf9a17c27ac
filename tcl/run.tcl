package require Tcl 8.6
namespace eval run {}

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

# The kit's ngspice settings, and one thread a job
proc run::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc run::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs every job that the cache lacks and returns name -> result. A job is a
# dict with name, deck and settings (what the reduction reads besides the
# log). A failed job leaves no entry, and the stage stops naming its folder.
proc run::jobs {root context jobs} {
    set build [file join $root build]
    set cache_folder [file join $build cache]
    set results [dict create]
    set pending {}
    foreach job $jobs {
        set name [dict get $job name]
        set settings [dict get $job settings]
        set key [cache::key [dict get $job deck] $settings $context]
        set cached [cache::lookup $cache_folder $key]
        if {$cached ne ""} {
            dict set results $name [dict merge $cached [dict create key $key]]
            continue
        }
        set folder [file join $build run $name]
        file delete -force $folder
        file mkdir $folder
        run::write_file [file join $folder deck.sp] [dict get $job deck]
        run::write_file [file join $folder .spiceinit] [run::spiceinit]
        dict set settings key $key
        dict set settings cache $cache_folder
        dict set settings ngspice [dict get $context ngspice]
        run::write_file [file join $folder job.tcl] $settings
        lappend pending [list $name $key $folder]
    }
    if {[llength $pending] == 0} {
        return $results
    }

    # One make target a job, one ngspice thread a job
    set reducer [file join $root tcl reduce.tcl]
    set makefile "SHELL := /bin/bash\n.PHONY: all\n"
    set targets {}
    foreach entry $pending {
        lassign $entry name key folder
        lappend targets $folder/done
    }
    append makefile "all: [join $targets { }]\n"
    foreach entry $pending {
        lassign $entry name key folder
        append makefile "$folder/done:\n"
        append makefile "\t@cd $folder && rm -f failed && (TIMEFORMAT='%3U %3S'; time OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1) 2> ngspice.cpu; echo \$\$? > ngspice.status; (TIMEFORMAT='%3U %3S'; time tclsh $reducer . 2> reduce.err) 2> reduce.cpu; status=\$\$?; cat reduce.err >&2; test \$\$status = 0 && touch done\n"
    }
    set jobs_file [file join $build run jobs.mk]
    run::write_file $jobs_file $makefile
    set count [run::job_count]
    puts "running [llength $pending] ngspice jobs on $count cores"
    catch {exec make -k -j $count -f $jobs_file >@ stdout 2>@ stderr}

    set failed {}
    foreach entry $pending {
        lassign $entry name key folder
        set result [cache::lookup $cache_folder $key]
        if {$result eq ""} {
            set reason "no result"
            if {[file isfile $folder/failed]} {
                set channel [open $folder/failed r]
                set reason [string trim [read $channel]]
                close $channel
            }
            lappend failed "$folder: $reason"
        } else {
            dict set results $name [dict merge $result [dict create key $key]]
        }
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] ngspice jobs failed:\n[join $failed \n]"
    }
    return $results
}

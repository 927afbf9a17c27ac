package require Tcl 8.6
namespace eval cache {}

# The files whose code turns raw output into stored results, which are
# tcl/characterise/reduce.tcl and every file it sources. A change to any of
# them changes every key, so no result reduced by old code is reused.
set cache::reducing_files {tcl/characterise/reduce.tcl tcl/run/files.tcl tcl/characterise/measure.tcl tcl/run/cache.tcl tcl/devices/sweep.tcl tcl/profiles/extract.tcl}

# Digest kept by time and size
proc cache::file_digest {path} {
    variable digests
    if {![file isfile $path]} {
        error "cannot fingerprint missing file $path"
    }
    file stat $path status
    set stamp [list $path $status(mtime) $status(size)]
    if {![info exists digests($stamp)]} {
        set digests($stamp) [lindex [exec sha256sum $path] 0]
    }
    return $digests($stamp)
}

# The coreutils program, because tcllib's sha256 in pure Tcl takes 13 ms for
# 5 kB and a build has hundreds of keys
proc cache::text_digest {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc cache::code_digest {root} {
    set digests {}
    foreach path $cache::reducing_files {
        lappend digests [cache::file_digest [file join $root $path]]
    }
    return [cache::text_digest [join $digests \n]]
}

# Included files besides models
proc cache::included_digests {deck models} {
    set digests {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path] && $path ni $models} {
            lappend digests "$path [cache::file_digest $path]"
        }
    }
    return $digests
}

# Key of one job
proc cache::key {deck settings context} {
    set text [list deck $deck settings $settings \
        ngspice [dict get $context ngspice] \
        spiceinit [dict get $context spiceinit] \
        models [dict get $context models] \
        code [dict get $context code] \
        included [cache::included_digests $deck [dict get $context model_files]]]
    return [cache::text_digest $text]
}

proc cache::path {folder key} {
    return [file join $folder [string range $key 0 1] $key.tcl]
}

proc cache::lookup {folder key} {
    set path [cache::path $folder $key]
    if {![file isfile $path]} {
        return ""
    }
    set result [files::read $path]
    if {[catch {dict size $result}] || ![dict exists $result points]} {
        error "garbled cache entry $path"
    }
    return $result
}

proc cache::store {folder key result} {
    return [files::write [cache::path $folder $key] $result\n]
}

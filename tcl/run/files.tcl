package require Tcl 8.6
namespace eval files {}

# Whole file as text
proc files::read {path} {
    if {![file isfile $path]} {
        error "file missing: $path"
    }
    set channel [open $path r]
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

# Written to a temporary name in the same folder and renamed, so that a
# killed process leaves either the old file or the new one
proc files::write {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid]
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
    return $path
}

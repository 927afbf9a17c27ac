package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/logic characterise/measure run/cache characterise/grid run/deck run/job write/liberty} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases xnor_like.tcl]
source [file join $project tests cases inverter_like.tcl]

set abc_corner {name tt vdd 1.8 temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16}}
set abc_folder [makeDirectory abc_libraries]
set abc_fake [file join $project tests cases abc_fake.sh]

proc abc_file {name text} {
    set path [file join $::abc_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc abc_library {name descriptions} {
    abc_file $name.lib [liberty::library $::abc_corner $descriptions]
}

# The fake reader's outcome on the xnor_like library
proc abc_fake_read {output error {sleep 0} {seconds 60}} {
    set ::env(ABC_FAKE_OUTPUT) $output
    set ::env(ABC_FAKE_ERROR) $error
    set ::env(ABC_FAKE_SLEEP) $sleep
    set result [liberty::abc_read [abc_library fake [list $xnor_like::description]] $::abc_fake $seconds]
    unset ::env(ABC_FAKE_OUTPUT) ::env(ABC_FAKE_ERROR) ::env(ABC_FAKE_SLEEP)
    return $result
}

set xnor_path [abc_library xnor [list $xnor_like::description]]
set inverter_path [abc_library inverter [list $inverter_like::description]]
set buffer_path [abc_library buffer [list $inverter_like::buffer]]
proc abc_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set merged_text [liberty::merge [lmap path [list $xnor_path $inverter_path] {abc_text $path}] isupply_tt comment]
set three_text [liberty::merge [lmap path [list $xnor_path $inverter_path $buffer_path] {abc_text $path}] isupply_tt comment]

# LIBRARIES WE WRITE

test abc-1 {ABC reads a per-cell library past parsing} -body {
    liberty::abc_read $xnor_path
} -result {too-few-classes {ABC found 1 cell classes and needs three}}

test abc-2 {ABC reads a per-cell library of a cell without side pins past parsing} -body {
    liberty::abc_read $inverter_path
} -result {too-few-classes {ABC found 1 cell classes and needs three}}

test abc-3 {ABC reads a merged library of two classes past parsing} -body {
    liberty::abc_read [abc_file merged.lib $merged_text]
} -result {too-few-classes {ABC found 2 cell classes and needs three}}

test abc-4 {ABC takes a merged library of three classes} -body {
    liberty::abc_read [abc_file three.lib $three_text]
} -result {parsed {ABC read 3 cells}}

# BROKEN LIBRARIES

test abc-5 {the placeholder templates of the earlier writer stop ABC} -body {
    set text [abc_text $xnor_path]
    foreach name {isupply_delay_2x2 isupply_energy_2x2} {
        set text [string map [list "(\"$name\")" "(\"isupply_[lindex [split $name _] 1]\")"] $text]
    }
    set text [string map {{index_1 ("1, 2");} {index_1 ("1, 2, 3");}} $text]
    liberty::abc_read [abc_file placeholder.lib $text]
} -match glob -result {failed {*sclLiberty.c:* Assertion `!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed.}}

test abc-6 {a library cut in the middle fails} -body {
    set text [abc_text $xnor_path]
    lassign [liberty::abc_read [abc_file cut.lib [string range $text 0 [expr {[string length $text] / 2}]]]] outcome reason
    list $outcome [string match {*sclLiberty.c:* Assertion * failed.} $reason]
} -result {failed 1}

test abc-7 {an unbalanced library fails as a parse failure, not as too few classes} -body {
    set text [string map {{    cell (} {    cell ( (}} [abc_text $xnor_path]]
    liberty::abc_read [abc_file unbalanced.lib $text]
} -match glob -result {failed {File "*unbalanced.lib". Line * Failed to parse entry "".}}

test abc-8 {a file that is no library fails} -body {
    liberty::abc_read [file join $project tests cases header_garbled.lib]
} -match glob -result {failed *}

test abc-9 {a missing library fails} -body {
    liberty::abc_read [file join $abc_folder missing.lib]
} -match glob -result {failed {no library at */missing.lib}}

test abc-10 {a library without cells fails} -body {
    liberty::abc_read [abc_file empty.lib ""]
} -match glob -result {failed {no cell group in */empty.lib}}

# THE READER ITSELF

test abc-11 {a missing yosys-abc fails} -body {
    liberty::abc_read $xnor_path [file join $abc_folder no_such_folder yosys-abc]
} -match glob -result {failed {*/yosys-abc cannot be run: *}}

test abc-12 {a reader that takes too long fails} -body {
    abc_fake_read "" "" 5 1
} -match glob -result {failed {*abc_fake.sh timed out after 1 s}}

test abc-13 {a message we do not know fails} -body {
    abc_fake_read "Library \"x\" from \"x.lib\" has 1 cells (0 skipped: 0 seq).\nWarning: something new.\n" ""
} -result {failed {Warning: something new.}}

test abc-14 {a reader that reads fewer cells than the file holds fails} -body {
    abc_fake_read "Library \"x\" from \"x.lib\" has 0 cells (0 skipped: 0 seq).\n" \
        "Library with only 0 cell classes cannot be used.\n"
} -match glob -result {failed {ABC read 0 of the 1 cells in */fake.lib}}

test abc-15 {a refusal at three classes or more fails} -body {
    abc_fake_read "Library \"x\" from \"x.lib\" has 1 cells (0 skipped: 0 seq).\n" \
        "Library with only 3 cell classes cannot be used.\n"
} -result {failed {ABC refused 3 cell classes}}

test abc-16 {a reader that prints nothing fails} -body {
    abc_fake_read "" ""
} -result {failed {ABC reported no library}}

test abc-17 {a reader that stops with an error fails} -body {
    set ::env(ABC_FAKE_ERROR) "broken\n"
    set result [liberty::abc_read $xnor_path [file join $project tests cases abc_fake_fails.sh]]
    unset ::env(ABC_FAKE_ERROR)
    set result
} -result {failed broken}

# EVERY LIBRARY OF A FOLDER

test abc-18 {a folder of libraries ABC reads passes, one broken library fails it} -body {
    set folder [makeDirectory abc_corner]
    file mkdir [file join $folder cells] [file join $folder merged]
    file copy -force $xnor_path [file join $folder cells xnor.lib]
    file copy -force [abc_file merged.lib $merged_text] [file join $folder merged isupply_tt.lib]
    set good [lindex [liberty::abc_folder $folder] 1]
    file copy -force [file join $abc_folder unbalanced.lib] [file join $folder cells unbalanced.lib]
    lassign [liberty::abc_folder $folder] lines bad
    list $good $bad [lmap line $lines {lindex [split $line " "] 0}]
} -cleanup {
    removeDirectory abc_corner
} -result {0 1 {failed too-few-classes too-few-classes}}

test abc-19 {a folder without libraries fails} -body {
    set folder [makeDirectory abc_empty]
    liberty::abc_folder $folder
} -cleanup {
    removeDirectory abc_empty
} -match glob -result {{{failed */abc_empty: no library}} 1}

removeDirectory abc_libraries
cleanupTests

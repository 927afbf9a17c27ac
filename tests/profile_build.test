package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files run/cache kit/kit kit/logic characterise/measure profiles/extract profiles/library profiles/reconstruct profiles/build pending} {
    source [file join $project tcl $part.tcl]
}

# Figures of one rebuilt grid point that holds the invariant
set build_entry {pass 1 zero_error 0.0 peak_error 0.0 peak_time_error 0.0 stray 0.0 piece_pct 0.0 piece_fc 0.0
    sign_changes 0 integral_pct 0.0 integral_fc 0.0 notes {}}

# BROKEN FIGURES

test build-broken-1 {a piece just past 0.5 % and 0.01 fC is named, one just inside either is not} -body {
    list [profiles::broken [dict replace $build_entry piece_pct 0.501 piece_fc 0.0101]] \
        [profiles::broken [dict replace $build_entry piece_pct 0.499 piece_fc 0.5]] \
        [profiles::broken [dict replace $build_entry piece_pct 5.0 piece_fc 0.0099]]
} -result {{{piece charge 0.501 % (0.0101 fC) off}} {} {}}

test build-broken-2 {current of a sign with no lobe just past the band is named, at the band it is not} -body {
    list [profiles::broken [dict replace $build_entry stray 1.001]] [profiles::broken [dict replace $build_entry stray 1.0]]
} -result {{{current of a sign with no lobe at 1 times the band}} {}}

test build-broken-3 {a zero point off, a peak off and sign changes are each named} -body {
    profiles::broken [dict replace $build_entry zero_error 1e-13 peak_error 0.02 peak_time_error 1e-12 sign_changes 2]
} -result {{zero point 0.1 ps off} {peak 2 % and 1 ps off} {2 sign changes outside the band}}

test build-broken-4 {a rebuild that stopped is named with its error} -body {
    profiles::broken {pass 0 error {no permitted shape has lobe 2}}
} -result {{rebuild: no permitted shape has lobe 2}}

# NEAREST GRID POINT

set build_event [dict create slews {10e-12 20e-12 80e-12} loads {1e-15 2e-15 8e-15} grid {}]

test build-nearest-1 {the nearer of two free grid points, in both orders of the grid} -body {
    list [profiles::nearest_free $build_event {0 0} {}] [profiles::nearest_free $build_event {2 2} {}] \
        [profiles::nearest_free $build_event {1 1} {{0 1}}]
} -result {{0 1} {1 2} {1 0}}

test build-nearest-2 {no free grid point left gives nothing} -body {
    profiles::nearest_free [dict create slews {10e-12 20e-12} loads {1e-15} grid {}] {0 0} {{1 0}}
} -result {}

# PENDING ROWS

# An invariant file of one event whose VGND rail misses at one grid point
set build_held [dict create cell cell_x events [dict create cell_x/A/none/rise [dict create \
    VPWR [dict create pass 1 failures {} broken {}] \
    VGND [dict create pass 0 grid 4 broken {{piece charge 2 % (0.5 fC) off}} \
        failures {{{0 1} {10 ps, 2 fF: piece charge 2 % (0.5 fC) off, 3 sign changes outside the band}}}]]]]
set build_row "isupply:invariant:cell_x/A/none/rise/VGND  the reconstruction misses the invariant at 1 of 4 grid points, first at 10 ps, 2 fF: piece charge 2 % (0.5 fC) off, 3 sign changes outside the band"
set build_library [dict create events [list [dict create cell cell_x pin A side none edge rise]] \
    shapes [dict create cell_x/A/none/rise [dict create VPWR {}]]]

test build-rows-1 {a rail that misses makes one row with its first failing grid point} -body {
    lindex [profiles::rows $build_held] 0
} -result [list isupply:invariant:cell_x/A/none/rise/VGND [string range $build_row [string first "the " $build_row] end]]

test build-unlisted-1 {a rail left out and listed as the build gives it passes} -body {
    profiles::unlisted $build_held [pending::rows $build_row] $build_library
} -result {}

test build-unlisted-2 {a rail left out and not listed fails on its figure} -body {
    profiles::unlisted $build_held [pending::rows ""] $build_library
} -result {{cell_x/A/none/rise/VGND misses the invariant and is not in signoff/pending: piece charge 2 % (0.5 fC) off}}

test build-unlisted-3 {a row whose count of grid points differs by one fails} -body {
    profiles::unlisted $build_held [pending::rows [string map {"at 1 of 4" "at 2 of 4"} $build_row]] $build_library
} -result {{cell_x/A/none/rise/VGND misses the invariant and its row in signoff/pending differs (2 in the row against 1 in the build, which must be equal): piece charge 2 % (0.5 fC) off}}

test build-unlisted-4 {a row whose piece figure is 0.4 % off passes} -body {
    profiles::unlisted $build_held [pending::rows [string map {"charge 2 %" "charge 2.008 %"} $build_row]] $build_library
} -result {}

test build-unlisted-6 {a row whose count of sign changes differs by one fails} -body {
    profiles::unlisted $build_held [pending::rows [string map {"3 sign" "4 sign"} $build_row]] $build_library
} -result {{cell_x/A/none/rise/VGND misses the invariant and its row in signoff/pending differs (4 in the row against 3 in the build, which must be equal): piece charge 2 % (0.5 fC) off}}

test build-unlisted-7 {a row naming a figure of no known form cannot be compared} -body {
    profiles::unlisted $build_held [pending::rows [string map {"piece charge" "piece charges"} $build_row]] $build_library
} -result {{cell_x/A/none/rise/VGND misses the invariant and its row in signoff/pending differs (the words differ): piece charge 2 % (0.5 fC) off}}

test build-unlisted-5 {a library that still holds the missed rail fails} -body {
    profiles::unlisted $build_held [pending::rows $build_row] \
        [dict replace $build_library shapes [dict create cell_x/A/none/rise [dict create VPWR {} VGND {}]]]
} -result {{cell_x/A/none/rise/VGND missed the invariant when built and is still in the library: piece charge 2 % (0.5 fC) off}}

test build-unlisted-8 {a library without a rail that held the invariant fails} -body {
    profiles::unlisted $build_held [pending::rows $build_row] [dict create events {} shapes {}]
} -result {{cell_x/A/none/rise/VPWR held the invariant when built but is not in the library}}

# THE CHECK ON A LIBRARY

test build-check-1 {a missing library fails} -body {
    profiles::check_library [profiles::read_library [file join $project tests cases profiles_absent.json]]
} -returnCodes error -match glob -result {file missing: */profiles_absent.json}

cleanupTests

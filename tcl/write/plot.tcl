package require Tcl 8.6
namespace eval plot {
    variable gnuplot /usr/bin/gnuplot

    # Seconds that gnuplot may take before it is stopped
    variable seconds 60
}

proc plot::png_path {root corner_name} {
    return [file join $root build reports equinv_$corner_name.png]
}

# Folder of the data file and the script
proc plot::folder {root corner_name} {
    return [file join $root build reports equinv_$corner_name]
}

# The delay histograms of the corner's predictions, one panel a flavour
proc plot::equinv {root corner_name predictions {gnuplot ""}} {
    if {$gnuplot eq ""} {
        set gnuplot $plot::gnuplot
    }
    set summaries [lmap predicted $predictions {prediction::summary $predicted}]
    if {[llength $summaries] == 0} {
        error "no predictions at $corner_name to plot"
    }
    return [plot::histograms [plot::folder $root $corner_name] [plot::png_path $root $corner_name] \
        [prediction::flavours $summaries] "Delay error of the equivalent inverters at $corner_name" $gnuplot]
}

# Text in gnuplot's double quotes, a line break as \n
proc plot::quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# One block a flavour, two blank lines apart, each line a bin's centre
# and count
proc plot::data {flavours} {
    set blocks {}
    dict for {flavour entry} $flavours {
        set lines [list "# $flavour: bin centre (%), points"]
        dict for {bin count} [dict get $entry histogram] {
            lappend lines "[plot::centre $bin] $count"
        }
        lappend blocks [join $lines \n]
    }
    return "[join $blocks \n\n\n]\n"
}

# The bins below and above stand two bin widths beyond the limits, so
# that a gap parts them from the bins of fixed width
proc plot::centre {bin} {
    set width $prediction::bin_width
    set limit $prediction::bin_limit
    switch -- $bin {
        below { return [expr {-$limit - 2.0 * $width}] }
        above { return [expr {$limit + 2.0 * $width}] }
    }
    return [expr {$bin + $width / 2.0}]
}

# Whole-number tics of the count axis, about five a panel
proc plot::count_axis {histogram} {
    set largest [tcl::mathfunc::max 1 {*}[dict values $histogram]]
    set step [expr {max(1, int(ceil($largest / 5.0)))}]
    return [list "set ytics $step" "set yrange \[0:[expr {$step * (int(ceil(double($largest) / $step)) + 1)}]\]"]
}

# Deck hashes by their first 16 characters, four a line, so that a flavour
# of many cells keeps its title within the panel
proc plot::hashes {hashes} {
    set lines {}
    for {set first 0} {$first < [llength $hashes]} {incr first 4} {
        lappend lines [join [lmap hash [lrange $hashes $first [expr {$first + 3}]] {prediction::short_hash $hash}] {, }]
    }
    return "[expr {[llength $hashes] == 1 ? "deck hash" : "deck hashes"}] [join $lines \n]"
}

proc plot::script {data png title flavours} {
    set width $prediction::bin_width
    set limit $prediction::bin_limit
    set tics [list "\"below\" [plot::centre below]"]
    for {set edge -$limit} {$edge <= $limit} {incr edge [expr {2 * $width}]} {
        lappend tics "\"[prediction::signed $edge]\" $edge"
    }
    lappend tics "\"above\" [plot::centre above]"
    set lines [list "set terminal pngcairo size 900,1200 noenhanced" "set output [plot::quote $png]"]
    lappend lines "set multiplot layout [dict size $flavours],1 title [plot::quote $title]"
    lappend lines "set style fill solid 0.6 border -1" "set boxwidth [expr {0.9 * $width}]"
    lappend lines "set xrange \[[expr {-$limit - 3 * $width}]:[expr {$limit + 3 * $width}]\]"
    lappend lines "set xtics ([join $tics {, }])" "set xlabel 'Signed delay error (%)'" "set ylabel 'Points'"
    set index 0
    dict for {flavour entry} $flavours {
        set heading [format {%s: %d points, %d of %d arcs (%.3g %%) within the bound} $flavour \
            [dict get $entry points] [dict get $entry within] [dict get $entry arcs] [dict get $entry share_pct]]
        append heading \n [plot::hashes [dict get $entry deck_hashes]]
        lappend lines "set title [plot::quote $heading]" {*}[plot::count_axis [dict get $entry histogram]]
        lappend lines "plot [plot::quote $data] index $index using 1:2 with boxes notitle"
        incr index
    }
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

# The PNG of the flavours' histograms, its data file and script written
# into the folder first. A stale PNG is removed before gnuplot runs, so
# that it cannot stand for one that was not written.
proc plot::histograms {folder png flavours title {gnuplot ""}} {
    if {$gnuplot eq ""} {
        set gnuplot $plot::gnuplot
    }
    set data [file join $folder histograms.dat]
    set script [file join $folder histograms.gp]
    files::write $data [plot::data $flavours]
    files::write $script [plot::script $data $png $title $flavours]
    file mkdir [file dirname $png]
    file delete -force $png
    plot::run $gnuplot $script $png
    return $png
}

# gnuplot on a script that writes the PNG. Anything on its standard error
# fails the run, warnings too.
proc plot::run {gnuplot script png} {
    variable seconds
    if {[auto_execok $gnuplot] eq ""} {
        error "gnuplot not found: $gnuplot"
    }
    if {[catch {exec timeout --kill-after=5 $seconds $gnuplot $script < /dev/null} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "gnuplot $gnuplot timed out after $seconds s on $script"
        }
        error "gnuplot $gnuplot failed on $script: $message"
    }
    if {![file isfile $png]} {
        error "gnuplot $gnuplot wrote no PNG $png from $script"
    }
    if {[file size $png] == 0} {
        error "gnuplot $gnuplot wrote an empty PNG $png from $script"
    }
    return $png
}

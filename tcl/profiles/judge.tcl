package require Tcl 8.6
namespace eval playback {}

# INPUTS

proc playback::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < inf}} finite] || !$finite} {
        error "$what '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

proc playback::checked_bounds {bounds} {
    if {[catch {dict size $bounds}]} {
        error "playback bounds '$bounds' are not a dict"
    }
    foreach kind {peak charge time} {
        foreach key [list ${kind}_pct ${kind}_floor] {
            if {![dict exists $bounds $key]} {
                error "playback bounds lack $key"
            }
        }
        if {[playback::number [dict get $bounds ${kind}_pct] "playback bound ${kind}_pct"] < 0} {
            error "playback bound ${kind}_pct is below zero"
        }
        if {[playback::number [dict get $bounds ${kind}_floor] "playback bound ${kind}_floor"] <= 0} {
            error "playback bound ${kind}_floor is not above zero"
        }
    }
    if {![dict exists $bounds significance]} {
        error "playback bounds lack significance"
    }
    set significance [playback::number [dict get $bounds significance] "playback significance"]
    if {$significance <= 0 || $significance > 1} {
        error "playback significance $significance is not above 0 and at most 1"
    }
    return $bounds
}

# Keys and numbers of one side
proc playback::checked_side {side name} {
    if {[catch {dict size $side}]} {
        error "$name side is not a dict"
    }
    foreach key {positive negative charge profile} {
        if {![dict exists $side $key]} {
            error "$name side has no $key"
        }
    }
    set positive [playback::number [dict get $side positive] "$name positive peak"]
    set negative [playback::number [dict get $side negative] "$name negative peak"]
    playback::number [dict get $side charge] "$name charge"
    if {$positive < 0} {
        error "$name positive peak $positive is below zero"
    }
    if {$negative > 0} {
        error "$name negative peak $negative is above zero"
    }
    return $side
}

# Zero points of a point list
proc playback::zero_indices {points name} {
    set zeros {}
    set previous -inf
    set index 0
    foreach point $points {
        set what "$name point [expr {$index + 1}]"
        if {[catch {dict size $point}]} {
            error "$what is not a dict of kind, sign, time and value"
        }
        foreach key {kind sign time value} {
            if {![dict exists $point $key]} {
                error "$what has no $key"
            }
        }
        if {[dict get $point kind] ni {Z P H E}} {
            error "$what is of kind '[dict get $point kind]', not Z, P, H or E"
        }
        if {[dict get $point sign] ni {+ -}} {
            error "$what has sign '[dict get $point sign]', not + or -"
        }
        set time [playback::number [dict get $point time] "$what time"]
        playback::number [dict get $point value] "$what value"
        if {$time < $previous} {
            error "$what comes before the point ahead of it"
        }
        if {[dict get $point kind] eq "Z"} {
            lappend zeros $index
        }
        set previous $time
        incr index
    }
    if {[llength $zeros] == 0} {
        error "$name has no zero point"
    }
    if {[lindex $zeros 0] > 0} {
        error "$name has a point before its first zero point"
    }
    return $zeros
}

# LOBES

# Lobes of one profile in time order. The last lobe's charge runs on to the
# window's end, so it holds the tail.
proc playback::lobes {profile {significance 0.1} {name profile}} {
    if {[catch {dict size $profile}]} {
        error "$name is not a dict"
    }
    foreach key {main points pieces} {
        if {![dict exists $profile $key]} {
            error "$name has no $key"
        }
    }
    set significance [playback::number $significance "$name significance"]
    set main [playback::number [dict get $profile main] "$name main peak"]
    if {$main == 0} {
        error "$name has a main peak of zero"
    }
    set points [dict get $profile points]
    set plateaus [playback::plateaus $profile $points $name]
    set pieces [lmap piece [dict get $profile pieces] {playback::number $piece "$name piece"}]
    set zeros [playback::zero_indices $points $name]
    set count [llength $points]
    if {[llength $pieces] != $count + 1} {
        error "$name has [llength $pieces] pieces for $count points, not one more"
    }
    # Charge and largest peak
    set lobes {}
    foreach zero $zeros next [lrange $zeros 1 end] {
        set last [expr {$next eq "" ? $count : $next}]
        set sign [dict get [lindex $points $zero] sign]
        set zero_time [dict get [lindex $points $zero] time]
        set peak ""
        set place [llength [lsearch -all -exact [lmap point [lrange $points 0 $zero] {dict get $point kind}] P]]
        foreach point [lrange $points $zero+1 $last-1] {
            if {[dict get $point kind] ne "P"} continue
            if {[dict get $point sign] ne $sign} {
                error "$name has a peak of sign [dict get $point sign] in a lobe of sign $sign"
            }
            if {$peak eq "" || abs([dict get $point value]) > abs($peak)} {
                set peak [dict get $point value]
                set peak_time [dict get $point time]
                set plateau [lindex $plateaus $place]
            }
            incr place
        }
        if {$peak eq ""} {
            error "$name has no peak in its lobe from [format %.4g [expr {$zero_time * 1e12}]] ps"
        }
        lappend lobes [dict create sign $sign zero $zero_time \
            next [expr {$next eq "" ? "" : [dict get [lindex $points $next] time]}] \
            charge [tcl::mathop::+ 0.0 {*}[lrange $pieces $zero+1 $last]] \
            peak $peak peak_time $peak_time plateau $plateau \
            significant [expr {abs($peak) >= $significance * abs($main)}]]
    }
    return $lobes
}

# PAIRING

# Score a beats score b
proc playback::better {a b} {
    lassign $a a_significant a_pairs a_difference
    lassign $b b_significant b_pairs b_difference
    if {$a_significant != $b_significant} {
        return [expr {$a_significant > $b_significant}]
    }
    if {$a_pairs != $b_pairs} {
        return [expr {$a_pairs > $b_pairs}]
    }
    return [expr {$a_difference < $b_difference}]
}

# Lobes of equal sign paired in time order, as a longest common subsequence
# whose score is {significant pairs, pairs, sum of zero time differences}.
# Lobe indices count from 0.
proc playback::pair {transistor_lobes playback_lobes} {
    set rows [llength $transistor_lobes]
    set columns [llength $playback_lobes]
    # Scores of the first i and j lobes
    for {set i 0} {$i <= $rows} {incr i} {
        for {set j 0} {$j <= $columns} {incr j} {
            if {$i == 0 || $j == 0} {
                set score($i,$j) {0 0 0.0}
                continue
            }
            set candidates {}
            set transistor [lindex $transistor_lobes $i-1]
            set playback [lindex $playback_lobes $j-1]
            # Pair first, so that equal scores keep the pair
            if {[dict get $transistor sign] eq [dict get $playback sign]} {
                lassign $score([expr {$i - 1}],[expr {$j - 1}]) significant pairs difference
                set both [expr {[dict get $transistor significant] && [dict get $playback significant]}]
                lappend candidates pair [list [expr {$significant + $both}] [expr {$pairs + 1}] \
                    [expr {$difference + abs([dict get $transistor zero] - [dict get $playback zero])}]]
            }
            lappend candidates transistor $score([expr {$i - 1}],$j) playback $score($i,[expr {$j - 1}])
            set score($i,$j) ""
            foreach {move candidate} $candidates {
                if {$score($i,$j) eq "" || [playback::better $candidate $score($i,$j)]} {
                    set score($i,$j) $candidate
                    set moves($i,$j) $move
                }
            }
        }
    }
    # Back from both whole lists
    set pairs {}
    set transistor_only {}
    set playback_only {}
    set i $rows
    set j $columns
    while {$i > 0 && $j > 0} {
        switch $moves($i,$j) {
            pair {
                incr i -1
                incr j -1
                lappend pairs [list $i $j]
            }
            transistor {
                incr i -1
                lappend transistor_only $i
            }
            playback {
                incr j -1
                lappend playback_only $j
            }
        }
    }
    for {incr i -1} {$i >= 0} {incr i -1} {
        lappend transistor_only $i
    }
    for {incr j -1} {$j >= 0} {incr j -1} {
        lappend playback_only $j
    }
    return [dict create pairs [lreverse $pairs] transistor_only [lreverse $transistor_only] \
        playback_only [lreverse $playback_only]]
}

# Pairs and single lobes in time order
proc playback::steps {pairing transistor_lobes playback_lobes} {
    set steps {}
    foreach pair [dict get $pairing pairs] {
        lappend steps [list [dict get [lindex $transistor_lobes [lindex $pair 0]] zero] {*}$pair]
    }
    foreach i [dict get $pairing transistor_only] {
        lappend steps [list [dict get [lindex $transistor_lobes $i] zero] $i ""]
    }
    foreach j [dict get $pairing playback_only] {
        lappend steps [list [dict get [lindex $playback_lobes $j] zero] "" $j]
    }
    return [lmap step [lsort -real -index 0 $steps] {lrange $step 1 2}]
}

# Plateau of every peak point, {from to} around its time. A profile that
# stores none, as a hand-made case may not, gives each peak its own time.
proc playback::plateaus {profile points name} {
    set peaks [lmap point $points {expr {[dict get $point kind] eq "P" ? [dict get $point time] : [continue]}}]
    if {![dict exists $profile plateaus]} {
        return [lmap time $peaks {list $time $time}]
    }
    set plateaus [dict get $profile plateaus]
    if {[llength $plateaus] != [llength $peaks]} {
        error "$name has [llength $plateaus] plateaus for [llength $peaks] peaks"
    }
    foreach plateau $plateaus time $peaks {
        if {[llength $plateau] != 2} {
            error "$name has a plateau '$plateau' that is not two times"
        }
        lassign $plateau from to
        playback::number $from "$name plateau"
        playback::number $to "$name plateau"
        if {!($from <= $time && $time <= $to)} {
            error "$name has a plateau from $from to $to s that does not hold its peak at $time s"
        }
    }
    return $plateaus
}

# JUDGMENT

# Figure against its bound
proc playback::figure {name kind transistor playback bounds} {
    set bound [expr {max([dict get $bounds ${kind}_pct] / 100.0 * abs($transistor), double([dict get $bounds ${kind}_floor]))}]
    set error [expr {$playback - $transistor}]
    return [dict create name $name error $error bound $bound ratio [expr {abs($error) / $bound}] \
        transistor $transistor playback $playback]
}

# A peak time against the transistor's plateau, the stretch where its
# current stays within the band of its peak: no error inside it, and the
# distance to its nearer end outside
proc playback::peak_time_figure {name transistor playback bounds} {
    lassign [dict get $transistor plateau] from to
    set time [dict get $playback peak_time]
    set figure [playback::figure $name time [dict get $transistor peak_time] $time $bounds]
    set error [expr {$time < $from ? $time - $from : ($time > $to ? $time - $to : 0.0)}]
    return [dict replace $figure error $error ratio [expr {abs($error) / [dict get $figure bound]}]]
}

# Figures of paired and single lobes. A pair of significant lobes is judged
# on its times and its charge between zero points. A pair that is
# significant on one side only is judged on its charge, and a significant
# lobe that no lobe of the other side pairs counts against one of zero
# charge. Two insignificant lobes are not compared.
proc playback::lobe_figures {transistor_lobes playback_lobes bounds} {
    set figures {}
    set pairing [playback::pair $transistor_lobes $playback_lobes]
    foreach step [playback::steps $pairing $transistor_lobes $playback_lobes] {
        lassign $step i j
        set transistor [expr {$i eq "" ? "" : [lindex $transistor_lobes $i]}]
        set playback [expr {$j eq "" ? "" : [lindex $playback_lobes $j]}]
        set transistor_significant [expr {$i ne "" && [dict get $transistor significant]}]
        set playback_significant [expr {$j ne "" && [dict get $playback significant]}]
        if {$transistor_significant && $playback_significant} {
            # Times and charge between zero points
            set name "lobe [expr {$i + 1}]"
            lappend figures [playback::figure "$name zero time" time \
                [dict get $transistor zero] [dict get $playback zero] $bounds]
            lappend figures [playback::peak_time_figure "$name peak time" $transistor $playback $bounds]
            if {[dict get $transistor next] ne "" && [dict get $playback next] ne ""} {
                lappend figures [playback::figure "$name charge" charge \
                    [dict get $transistor charge] [dict get $playback charge] $bounds]
            }
        } elseif {$i ne "" && $j ne "" && ($transistor_significant || $playback_significant)} {
            lappend figures [playback::figure "lobe [expr {$i + 1}] charge, significant on one side" charge \
                [dict get $transistor charge] [dict get $playback charge] $bounds]
        } elseif {$transistor_significant} {
            lappend figures [playback::figure "lobe [expr {$i + 1}] charge against none" charge \
                [dict get $transistor charge] 0.0 $bounds]
        } elseif {$playback_significant} {
            lappend figures [playback::figure "playback lobe [expr {$j + 1}] charge against none" charge \
                0.0 [dict get $playback charge] $bounds]
        }
    }
    return $figures
}

# One rail at one point against its transistor run
proc playback::judge {transistor playback bounds} {
    set bounds [playback::checked_bounds $bounds]
    set significance [dict get $bounds significance]
    playback::checked_side $transistor transistor
    playback::checked_side $playback playback
    set transistor_lobes [playback::lobes [dict get $transistor profile] $significance "transistor profile"]
    set playback_lobes [playback::lobes [dict get $playback profile] $significance "playback profile"]
    # Whole window
    set figures {}
    foreach key {positive negative charge} name {"positive peak" "negative peak" charge} \
        kind {peak peak charge} {
        lappend figures [playback::figure $name $kind [dict get $transistor $key] [dict get $playback $key] $bounds]
    }
    lappend figures {*}[playback::lobe_figures $transistor_lobes $playback_lobes $bounds]
    # Pass and worst figure
    set pass 1
    set worst ""
    foreach figure $figures {
        if {abs([dict get $figure error]) > [dict get $figure bound]} {
            set pass 0
        }
        if {$worst eq "" || [dict get $figure ratio] > [dict get $worst ratio]} {
            set worst $figure
        }
    }
    return [dict create pass $pass figures $figures worst $worst]
}

# WORST

# Label and figure of the largest ratio among {label judgment} pairs, the
# first of equal ones. Only a judgment's worst figure is read, so that
# {label {worst figure}} pairs pick among worst points already picked.
proc playback::worst {results} {
    if {[llength $results] == 0} {
        error "no playback results to pick the worst of"
    }
    set worst ""
    foreach result $results {
        if {[catch {llength $result} length] || $length != 2} {
            error "playback result '$result' is not a label and a judgment"
        }
        lassign $result label judgment
        if {[catch {dict get $judgment worst ratio} ratio]} {
            error "playback judgment of '$label' has no worst figure with a ratio"
        }
        playback::number $ratio "playback ratio of '$label'"
        if {$worst eq "" || $ratio > [dict get [lindex $worst 1] ratio]} {
            set worst [list $label [dict get $judgment worst]]
        }
    }
    return $worst
}

package require Tcl 8.6
namespace eval logic {}

# Liberty function to a Tcl expression over the variable array named by
# variables. Accepts ! and postfix ' for not, & * and juxtaposition for and,
# | + for or, ^ for xor, and parentheses.
proc logic::expression {function pins} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!'&*|+^()]|\S} $function]
    set output {}
    set previous ""
    foreach token $tokens {
        set operand_end [expr {$previous eq ")" || $previous eq "'" || [regexp {^[A-Za-z_]} $previous]}]
        set operand_start [expr {$token eq "(" || $token eq "!" || [regexp {^[A-Za-z_]} $token]}]
        if {$operand_end && $operand_start} {
            lappend output &&
        }
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {$token ni $pins} {
                    error "function '$function' names $token, which is not an input of the cell"
                }
                lappend output "\$value($token)"
            }
            {^!$} { lappend output ! }
            {^'$} {
                # Postfix not applies to the operand just written
                set last [lindex $output end]
                if {$last eq ")"} {
                    set depth 0
                    for {set i [expr {[llength $output] - 1}]} {$i >= 0} {incr i -1} {
                        set item [lindex $output $i]
                        if {$item eq ")"} {incr depth}
                        if {$item eq "("} {incr depth -1}
                        if {$depth == 0} break
                    }
                    set output [linsert $output $i !]
                } else {
                    lset output end "!$last"
                }
            }
            {^[&*]$} { lappend output && }
            {^[|+]$} { lappend output || }
            {^\^$} { lappend output ^ }
            {^[()]$} { lappend output $token }
            default { error "function '$function' has an unknown token '$token'" }
        }
        set previous $token
    }
    set text [join $output " "]
    if {[catch {logic::evaluate $text [lrepeat [llength $pins] 0] $pins} message]} {
        error "function '$function' does not parse: $message"
    }
    return $text
}

proc logic::evaluate {expression levels pins} {
    foreach pin $pins level $levels {
        set value($pin) $level
    }
    return [expr "($expression) ? 1 : 0"]
}

# Arcs and hidden events
proc logic::events {function pins} {
    set expression [logic::expression $function $pins]
    set events {}
    foreach pin $pins {
        set others [lsearch -all -inline -exact -not $pins $pin]
        set count [llength $others]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set side {}
            set bit [expr {$count - 1}]
            foreach other $others {
                dict set side $other [expr {($code >> $bit) & 1}]
                incr bit -1
            }
            set low [logic::evaluate $expression [logic::levels $pins $side $pin 0] $pins]
            set high [logic::evaluate $expression [logic::levels $pins $side $pin 1] $pins]
            if {$low != $high} {
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend events [dict create pin $pin side $side kind arc sense $sense]
            } else {
                lappend events [dict create pin $pin side $side kind hidden output $low]
            }
        }
    }
    return $events
}

proc logic::levels {pins side pin level} {
    set levels {}
    foreach name $pins {
        lappend levels [expr {$name eq $pin ? $level : [dict get $side $name]}]
    }
    return $levels
}

# Liberty condition, as B&!C
proc logic::condition {side} {
    set terms {}
    dict for {pin level} $side {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    if {[llength $terms] == 0} {
        return ""
    }
    return [join $terms &]
}

# Folder name, as B1C0
proc logic::state_name {side} {
    set name ""
    dict for {pin level} $side {
        append name $pin $level
    }
    if {$name eq ""} {
        return none
    }
    return $name
}

proc logic::output_edge {sense input_edge} {
    if {$sense eq "positive_unate"} {
        return $input_edge
    }
    return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}

# A proc whose body never closes, because its loop lost a brace

proc unclosed {count} {
    set total 0
    for {set i 0} {$i < $count} {incr i} {
        incr total $i
    return $total
}

# The tt corner without its supply voltage
source [file join [file dirname [file normalize [info script]]] .. .. config tt.tcl]
dict unset corner vdd

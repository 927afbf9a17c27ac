# The tt corner with a slew grid whose minimum exceeds its maximum
source [file join [file dirname [file normalize [info script]]] .. .. config tt.tcl]
dict set corner slew minimum 2e-9

source [file join [file dirname [info script]] keep.tcl]
keep::hold

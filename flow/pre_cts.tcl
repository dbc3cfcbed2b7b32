source [file join [file dirname [info script]] keep.tcl]
keep::release_clock_loads

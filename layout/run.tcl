# batch wrapper: a Tcl error in core.tcl ends Magic with status 3
if {[catch {source [file join [file dirname [info script]] core.tcl]} e]} { puts stderr "core.tcl: $e\n$::errorInfo"; quit -noprompt; exit 3 }
quit -noprompt

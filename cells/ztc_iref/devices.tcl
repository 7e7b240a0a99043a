source [file join [file dirname [info script]] .. .. layout devices.tcl]
draw_devices

source [file join [file dirname [info script]] .. .. layout devices.tcl]

# The comparator pair is drawn in halves, as PARTS in place.py places them.
draw_devices {XC1A 2 XC2A 2}

source [file join [file dirname [info script]] .. .. layout devices.tcl]

# The mirror diode is drawn in halves, as PARTS in place.py places them.
draw_devices {XRP0 2}

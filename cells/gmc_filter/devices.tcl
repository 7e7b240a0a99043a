source [file join [file dirname [info script]] .. .. layout devices.tcl]

# The pair devices are drawn finger by finger and the loads in halves, as PARTS in place.py places them.
draw_devices {XA1 3 XB1 3 XA2 3 XB2 3 XLA1 2 XLB1 2 XLA2 2 XLB2 2}

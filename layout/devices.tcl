# SPICE NUMBERS
proc spice_nm {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set value [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $value -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set factor 1.0
    if {$suffix ne ""} {set factor [dict get $scale $suffix]}
    return [expr {int(floor($number * $factor * 1e9 + 0.5))}]
}

# NETLIST
# Same reading and cell names as layout/netlist.py: one cell per model and size, over every
# subcircuit of the file. An instance of one of those subcircuits draws nothing by itself. A
# device named in units is drawn as that many equal parallel parts of its width over the count.
# Where its fingers share out evenly, each part takes its share and keeps the finger width.
proc read_devices {path {units {}}} {
    set models {sg13_lv_nmos mos sg13_lv_pmos mos sg13_hv_nmos mos rppd res rhigh res cap_cmim cap}
    set handle [open $path]
    set text [read $handle]
    close $handle

    set statements {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    set subcircuits {}
    foreach line $statements {
        if {[string tolower [lindex $line 0]] eq ".subckt"} {lappend subcircuits [string tolower [lindex $line 1]]}
    }

    set devices [dict create]
    set inside 0
    foreach line $statements {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {set inside 1; continue}
        if {$word eq ".ends"} {set inside 0; continue}
        if {!$inside || [string index $word 0] ne "x"} continue

        set positional {}
        set parameters [dict create]
        foreach token [lrange $line 1 end] {
            if {[string first "=" $token] < 0} {
                lappend positional $token
            } else {
                lassign [split $token "="] key value
                dict set parameters [string tolower $key] $value
            }
        }
        set model [string tolower [lindex $positional end]]
        if {[lsearch -exact $subcircuits $model] >= 0} continue
        if {![dict exists $models $model]} {
            error "[lindex $line 0] uses model '$model', which the layout flow does not draw"
        }
        foreach size {w l} {
            if {![dict exists $parameters $size]} {error "[lindex $line 0] has no $size"}
        }
        set w [spice_nm [dict get $parameters w]]
        set l [spice_nm [dict get $parameters l]]
        set name [lindex $line 0]
        set ng 1
        if {[dict exists $parameters ng]} {set ng [expr {round([dict get $parameters ng])}]}
        if {[dict exists $units $name]} {
            set count [dict get $units $name]
            if {$w % $count} {error "$name: width $w nm does not split into $count parts"}
            set w [expr {$w / $count}]
            if {$ng % $count == 0} {set ng [expr {$ng / $count}]}
        }
        set kind [dict get $models $model]
        if {$kind eq "mos"} {
            dict set devices "${model}_w${w}_l${l}_ng${ng}" [list $model $kind $w $l $ng]
        } else {
            dict set devices "${model}_w${w}_l${l}" [list $model $kind $w $l 1]
        }
    }
    return $devices
}

# DRAWING
# MOS devices keep gate contacts at both ends: with one end open the generator leaves the
# guard ring's pSD too close to the gate (pSD.i, pSD.j). Fingers narrower than 0.44 um get
# a second contact column, since one column leaves less Metal1 than M1.d asks. Gate
# contacts are joined across fingers only below 0.3 um of length, where separate ones
# crowd each other (M1.b). On longer fingers the joined bar comes too close to the drain
# strips (M2.b), and on a single finger it widens into them (M1.b). rhigh is
# drawn without a ring because a psub ring sits within the 0.31 um that EXTB.c asks around
# its EXTBlock.
# The generator's own spacings fail on narrow fingers. Below 0.3 um its widened diffusion
# at the contacts ends 0.04 um from the gate (Gat.d), so the contacts move 0.03 um out.
# Below 0.58 um and with L under 0.42 um the gate via pads come within M1.b and M2.b of
# the drain and source vias, so the gate contacts move 0.15 um out.
proc draw_device {name model kind w l ng} {
    load $name -silent
    if {$kind eq "mos"} {
        if {$w % $ng} {error "$name: width $w nm does not split into $ng fingers"}
        set finger [expr {$w / $ng}]
        if {$finger % 5} {error "$name: finger width $finger nm is off the 5 nm grid"}
        set columns [expr {$finger < 440 ? 2 : 1}]
        set joined [expr {$ng > 1 && $l < 300}]
        set overrides [dict create w [expr {$finger / 1000.0}] l [expr {$l / 1000.0}] nf $ng m 1 \
            guard 1 topc 1 botc 1 conn_gates $joined ccols $columns doports 0]
        if {$finger < 300} {dict set overrides gate_to_diffcont 0.22}
        if {$finger < 580 && $l < 420} {dict set overrides gate_to_polycont 0.37}
    } elseif {$kind eq "cap"} {
        set overrides [dict create w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nx 1 ny 1 doports 0]
    } else {
        set guard [expr {$model eq "rhigh" ? 0 : 1}]
        set overrides [dict create w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] m 1 nx 1 \
            bar 0 guard $guard doports 0]
    }
    set parameters [dict merge [sg13g2::${model}_defaults] $overrides]
    set parameters [sg13g2::${model}_check $parameters]
    sg13g2::${model}_draw $parameters
}

# Draws every device of the netlist in NETLIST into DEVICE_DIR, one GDS each, and quits.
proc draw_devices {{units {}}} {
    global env
    if {[catch {
        foreach variable {NETLIST DEVICE_DIR} {
            if {![info exists env($variable)]} {error "$variable is not set"}
        }
        file mkdir $env(DEVICE_DIR)
        dict for {name device} [read_devices $env(NETLIST) $units] {
            draw_device $name {*}$device
            gds write [file join $env(DEVICE_DIR) $name.gds]
        }
    } message]} {
        puts stderr "devices.tcl: $message"
        exit 1
    }
    quit -noprompt
}

# HELPERS
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

# A via stack from metal lo to metal hi over one rectangle (Metal1 to Metal5).
proc stack {x1 y1 x2 y2 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} { r metal$m $x1 $y1 $x2 $y2 }
    for {set m $lo} {$m < $hi} {incr m} {
        set e [expr {$m == 1 ? 0.01 : 0}]
        r via$m [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]
    }
}

# TopVia1 onto TopMetal1 over a Metal5 rectangle, with the 0.42 um TopMetal1 enclosure.
proc topvia1 {x1 y1 x2 y2} {
    r metal5 $x1 $y1 $x2 $y2
    r via5 $x1 $y1 $x2 $y2
    r metal6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
}

proc text {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# A kit cell or a generated device placed with its origin at x y.
proc place {cell x y {turn ""}} {
    box 0 0 0 0
    if {$turn eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $turn child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

# Generates a device once for each size and returns its cell and its labels {name {x y}} in um.
proc device {generator args} {
    global work made drawn_cell
    set key [list $generator {*}$args]
    if {[info exists made($key)]} { return $made($key) }
    load scratch -force
    box 0 0 0 0
    magic::gencell sg13g2::$generator dev {*}$args
    select cell dev
    set def [instance list celldef]
    load $def
    set here [pwd]
    cd $work
    save $def
    cd $here
    # label points in the .mag file are in Magic's internal unit, 5 nm here
    set pins {}
    set file [open $work/$def.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend pins [lindex $line 7] [list [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
        }
    }
    close $file
    load $drawn_cell
    set made($key) [list $def $pins]
    return $made($key)
}

proc pin {dev name} { return [dict get [lindex $dev 1] $name] }

# The npn13G2 cell's own metal, about its origin
#   base Metal1 (-0.975,-1.26;0.975,-1.02), collector Metal1 (-0.925,1.01;0.925,1.25),
#   emitter Metal2 (-0.925,-0.785;0.925,0.77), substrate ring of Activ around it.
proc hbt {x y} { place npn13G2 $x $y }

proc base_pad {x y} {
    r via1 [expr {$x - 0.8}] [expr {$y - 1.24}] [expr {$x + 0.8}] [expr {$y - 1.04}]
    r metal2 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y - 1.03}]
}

proc collector_pad {x y} {
    r via1 [expr {$x - 0.8}] [expr {$y + 1.03}] [expr {$x + 0.8}] [expr {$y + 1.23}]
    r metal2 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.25}]
}

# A dummy: base, emitter and collector shorted on Metal2 and tied to the substrate ring.
proc dummy {x y side} {
    hbt $x $y
    base_pad $x $y
    collector_pad $x $y
    r metal2 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
    set tx [expr {$x + $side * 2.9}]
    r metal1 [expr {$x + $side * 0.9}] [expr {$y + 1.01}] [expr {$tx + $side * 0.2}] [expr {$y + 1.25}]
    r psc [expr {$tx - 0.08}] [expr {$y + 1.05}] [expr {$tx + 0.08}] [expr {$y + 1.21}]
}

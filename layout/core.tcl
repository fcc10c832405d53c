# Echtap drawn core: attenuator ladder from the kit's device generators

drc off
snap internal
units internal
set um 200

proc at {value} {
    global um
    return [expr {round($value * $um)}]
}

proc area {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# Paints a rectangle in the P half and its mirror image in the N half
proc both {layer x1 y1 x2 y2} {
    area $layer $x1 $y1 $x2 $y2
    area $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc device {type parameters} {
    units internal
    select top cell
    box values 0 0 0 0
    set instance [magic::gencell_create $type sg13g2 $parameters]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    return $def
}

# Places a device centred on (x, y); width and height are those of the placed cell
proc place {def name x y width height {orient 0}} {
    select top cell
    box values [at [expr {$x - $width / 2.0}]] [at [expr {$y - $height / 2.0}]] \
        [at [expr {$x - $width / 2.0}]] [at [expr {$y - $height / 2.0}]]
    getcell $def $orient
    identify $name
}

proc port_label {name layer x y index} {
    box values [at $x] [at $y] [at $x] [at $y]
    label $name c $layer
    port make $index
}

load attenuator
select top cell

# devices
# Resistors are drawn without their own guard rings and bar 0, which the kit's deck needs (CntB.h1)
set shunt [device rppd {w 4 l 1.27 b 0 bar 0 guard 0}]
set series [device rppd {w 8 l 1.27 b 0 bar 0 guard 0}]
set link [device rsil {w 10 l 0.5 b 0 bar 0 guard 0}]

# floor plan
# Columns 0 and 7 are dummies, 1 to 5 carry taps 1 to 5 and 6 the termination
set pitch 6.0
set shunt_y 1.565
set series_y 8.63
set link_y 14.73
set tap_bottom [expr {$series_y - 3.96}]
set tap_top [expr {$series_y + 3.96}]
set rail [expr {$shunt_y - 0.8}]

# shunt row
# Every shunt has its inner head on the shared vcm rail along the centre line
set names {DSH0 RSH1 RSH2 RSH3 RSH4 RSH5 RT DSH7}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$k * $pitch}]
    set name [lindex $names $k]
    place $shunt ${name}P $x $shunt_y 4.0 2.13
    place $shunt ${name}N $x [expr {-$shunt_y}] 4.0 2.13 v
}
area metal1 -2.0 [expr {-$rail}] [expr {7 * $pitch + 2.0}] $rail

# row-end dummies shorted on vcm
foreach k {0 7} {
    set x [expr {$k * $pitch}]
    both metal2 [expr {$x - 1.5}] [expr {$shunt_y - 0.99}] [expr {$x + 1.5}] [expr {$shunt_y + 0.99}]
}

# series row
# Each 50 ohm resistor lies across the gap between its two tap columns; the positions beyond
# tap 1 and the termination hold dummies shorted to the tap beside them
set names {DS0 RS1 RS2 RS3 RS4 {} DS6}
for {set k 0} {$k < 7} {incr k} {
    set name [lindex $names $k]
    if {$name eq ""} continue
    set x [expr {$k * $pitch + $pitch / 2.0}]
    place $series ${name}P $x $series_y 2.13 8.0 90
    place $series ${name}N $x [expr {-$series_y}] 2.13 8.0 90
}
foreach k {0 6} {
    set x [expr {$k * $pitch + $pitch / 2.0}]
    both metal2 [expr {$x - 0.99}] [expr {$series_y - 3.0}] [expr {$x + 0.99}] [expr {$series_y + 3.0}]
}

# tap wires
# Every tap has the same riser from its shunt and the same plate between its series heads
for {set k 1} {$k <= 6} {incr k} {
    set x [expr {$k * $pitch}]
    both metal1 [expr {$x - 1.5}] [expr {$shunt_y + 0.73}] [expr {$x + 1.5}] [expr {$tap_bottom + 0.1}]
    both metal1 [expr {$x - 2.3}] $tap_bottom [expr {$x + 2.3}] $tap_top
}
both metal1 [expr {5 * $pitch}] $tap_bottom [expr {6 * $pitch}] $tap_top

# tap 1 link
place $link RL1P $pitch $link_y 10.0 1.2
place $link RL1N $pitch [expr {-$link_y}] 10.0 1.2 v
both metal1 [expr {$pitch - 2.3}] [expr {$tap_top - 0.1}] [expr {$pitch + 2.3}] [expr {$link_y - 0.4}]
both metal1 [expr {$pitch - 4.5}] [expr {$link_y + 0.4}] [expr {$pitch + 4.5}] [expr {$link_y + 1.6}]

# substrate ties
set tie_y [expr {$link_y + 3.0}]
both psd -2.0 $tie_y [expr {7 * $pitch + 2.0}] [expr {$tie_y + 1.0}]
both psc -1.8 [expr {$tie_y + 0.3}] [expr {7 * $pitch + 1.8}] [expr {$tie_y + 0.7}]
both metal1 -1.8 [expr {$tie_y + 0.2}] [expr {7 * $pitch + 1.8}] [expr {$tie_y + 0.8}]

# ports
set index 1
foreach {name x y} [list \
        inp $pitch $series_y inn $pitch [expr {-$series_y}] \
        t1p $pitch [expr {$link_y + 1.0}] t1n $pitch [expr {-$link_y - 1.0}] \
        t2p [expr {2 * $pitch}] $series_y t2n [expr {2 * $pitch}] [expr {-$series_y}] \
        t3p [expr {3 * $pitch}] $series_y t3n [expr {3 * $pitch}] [expr {-$series_y}] \
        t4p [expr {4 * $pitch}] $series_y t4n [expr {4 * $pitch}] [expr {-$series_y}] \
        t5p [expr {5 * $pitch}] $series_y t5n [expr {5 * $pitch}] [expr {-$series_y}] \
        vcm [expr {3.5 * $pitch}] 0.0] {
    port_label $name metal1 $x $y $index
    incr index
}
port_label vss metal1 [expr {3.5 * $pitch}] [expr {$tie_y + 0.5}] $index

# output
# No .mag is saved, because a later run would load it and draw over the old cell
select top cell
gds write attenuator_magic.gds
quit -noprompt

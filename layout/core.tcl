# Echtap drawn core: attenuator and gm_array from the kit's devices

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

# gm_array: pairs and loads
# The vcm stage is not drawn yet
load gm_array
select top cell

gds readonly true
gds read npn_cells.gds
load gm_array
select top cell

set load [device rppd {w 6 l 5.64 b 0 bar 0 guard 0}]
set neutral [device cap_cmim {w 3.2 l 3.2}]

# pair rows
# Magic's outline of the kit's npn13G2 lies 0.07 um inside the GDS cell's, so the cells are placed
# by their emitter origin
# Each pair sits either side of the centre line with its emitters joined across it, tap 1 at
# the top; P devices take the outn collector bus on the left and N devices outp on the right
set row_pitch 8.5
set bus_x 22.9
set pad_x 27.0
for {set k 1} {$k <= 5} {incr k} {
    set y [expr {-($k - 1) * $row_pitch}]
    if {$k < 5} {set nx 8; set right 16.3} else {set nx 3; set right 7.05}
    set span [expr {($nx - 1) * 1.85}]
    set origin [expr {-1.0 - $right}]
    select top cell
    box values [at [expr {$origin - 3.28}]] [at [expr {$y - 3.26}]] [at [expr {$origin - 3.28}]] [at [expr {$y - 3.26}]]
    getcell npn13g2_nx$nx
    identify Q${k}P
    set corner [expr {-$origin - ($right - 0.07)}]
    box values [at $corner] [at [expr {$y - 3.26}]] [at $corner] [at [expr {$y - 3.26}]]
    getcell npn13g2_nx$nx h
    identify Q${k}N

    # tail strap
    area metal2 -3.7 [expr {$y - 0.7}] 3.7 [expr {$y + 0.7}]

    # collectors to the buses
    foreach side {-1 1} {
        set start [expr {$side * ($origin - 0.925)}]
        set bus [expr {$side * -$bus_x}]
        area metal1 [expr {min($start, $bus)}] [expr {$y + 1.02}] [expr {max($start, $bus)}] [expr {$y + 1.46}]
        area metal1 [expr {$bus - 0.75}] [expr {$y + 0.7}] [expr {$bus + 0.75}] [expr {$y + 1.7}]
        area m2c [expr {$bus - 0.6}] [expr {$y + 0.85}] [expr {$bus + 0.6}] [expr {$y + 1.55}]
    }

    # bases to the tap pads
    foreach side {-1 1} {
        set start [expr {$side * ($origin - 0.975)}]
        set pad [expr {$side * -$pad_x}]
        area metal1 [expr {min($start, $pad)}] [expr {$y - 1.26}] [expr {max($start, $pad)}] [expr {$y - 1.02}]
        area metal1 [expr {$pad - 1.0}] [expr {$y - 1.6}] [expr {$pad + 1.0}] [expr {$y - 0.7}]
    }
    port_label t${k}p metal1 -$pad_x [expr {$y - 1.15}] [expr {2 * $k - 1}]
    port_label t${k}n metal1 $pad_x [expr {$y - 1.15}] [expr {2 * $k}]
    port_label tail$k metal2 0.0 $y [expr {10 + $k}]
}

# loads
set load_y [expr {3.78 + 1.0 + 3.255}]
place $load RLN -$bus_x $load_y 6.0 6.51
place $load RLP $bus_x $load_y 6.0 6.51
set bottom [expr {-4 * $row_pitch - 2.0}]
foreach bus [list -$bus_x $bus_x] {
    area metal2 [expr {$bus - 0.75}] $bottom [expr {$bus + 0.75}] [expr {$load_y - 2.95}]
}
set rail [expr {$load_y + 2.95}]
area metal1 [expr {-$bus_x - 3.0}] $rail [expr {$bus_x + 3.0}] [expr {$rail + 1.0}]

# neutralizing capacitors
# Each top plate goes to the collector bus on its own side, so the bottom plates cross over from
# the opposite tap 1 base, P on metal4 and N on metal3
proc stack {x y layers} {
    foreach layer $layers {
        if {[string match v* $layer] || $layer eq "m2c"} {
            area $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        } else {
            area $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
    }
}

set cap_x 5.0
set cap_y 7.2
set tab_y 4.2
set cross_y 2.0
set riser_x 19.2
set drop_x 17.5
place $neutral CN1P $cap_x $cap_y 4.4 4.4
place $neutral CN1N -$cap_x $cap_y 4.4 4.4
foreach side {1 -1} {
    set cap [expr {$side * $cap_x}]
    set drop [expr {$side * $drop_x}]
    set bus [expr {$side * $bus_x}]

    # top plate to the bus
    area metal6 [expr {min($cap, $drop) - 1.0}] [expr {$cap_y - 1.0}] [expr {max($cap, $drop) + 1.0}] [expr {$cap_y + 1.0}]
    area metal5 [expr {$drop - 0.8}] [expr {$cap_y - 0.8}] [expr {$drop + 0.8}] [expr {$cap_y + 0.8}]
    area v5 [expr {$drop - 0.5}] [expr {$cap_y - 0.5}] [expr {$drop + 0.5}] [expr {$cap_y + 0.5}]
    stack $drop $cap_y {metal4 v4 metal3 v3 metal2 v2}
    area metal2 [expr {$drop - 0.4}] 4.0 [expr {$drop + 0.4}] $cap_y
    area metal2 [expr {min($drop, $bus) - 0.4}] 4.0 [expr {max($drop, $bus) + 0.4}] 5.0

    # bottom plate tab
    area metal5 [expr {$cap - 0.6}] [expr {$tab_y - 0.5}] [expr {$cap + 0.6}] [expr {$cap_y - 1.6}]
}

# t1p across on metal4 to CN1P
set riser [expr {-$riser_x}]
area metal1 [expr {$riser - 0.5}] -1.6 [expr {$riser + 0.5}] -0.7
stack $riser -1.15 {m2c metal2 v2 metal3 v3 metal4}
area metal4 [expr {$riser - 0.4}] -1.15 [expr {$riser + 0.4}] $cross_y
area metal4 [expr {$riser - 0.4}] [expr {$cross_y - 0.4}] [expr {$cap_x + 0.4}] [expr {$cross_y + 0.4}]
area metal4 [expr {$cap_x - 0.4}] $cross_y [expr {$cap_x + 0.4}] $tab_y
stack $cap_x $tab_y {metal4 v4}

# t1n across on metal3 to CN1N
set riser $riser_x
area metal1 [expr {$riser - 0.5}] -1.6 [expr {$riser + 0.5}] -0.7
stack $riser -1.15 {m2c metal2 v2 metal3}
area metal3 [expr {$riser - 0.4}] -1.15 [expr {$riser + 0.4}] $cross_y
area metal3 [expr {-$cap_x - 0.4}] [expr {$cross_y - 0.4}] [expr {$riser + 0.4}] [expr {$cross_y + 0.4}]
area metal3 [expr {-$cap_x - 0.4}] $cross_y [expr {-$cap_x + 0.4}] $tab_y
stack -$cap_x $tab_y {metal3 v3 metal4 v4}

# substrate tie
set tie_y [expr {-4 * $row_pitch - 3.33 - 3.0}]
area psd [expr {-$pad_x}] $tie_y $pad_x [expr {$tie_y + 1.0}]
area psc [expr {-$pad_x + 0.2}] [expr {$tie_y + 0.3}] [expr {$pad_x - 0.2}] [expr {$tie_y + 0.7}]
area metal1 [expr {-$pad_x + 0.2}] [expr {$tie_y + 0.2}] [expr {$pad_x - 0.2}] [expr {$tie_y + 0.8}]

port_label outp metal2 $bus_x [expr {-2 * $row_pitch}] 16
port_label outn metal2 -$bus_x [expr {-2 * $row_pitch}] 17
port_label vdd metal1 0.0 [expr {$rail + 0.5}] 18
port_label vss metal1 0.0 [expr {$tie_y + 0.5}] 19

select top cell
gds write gm_array_magic.gds
quit -noprompt

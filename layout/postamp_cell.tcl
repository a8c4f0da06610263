# ----------------------------------------------------------------------------
# postamp_cell.tcl : drawn post-amplifier CML cell
# ----------------------------------------------------------------------------
# Run by make layout from the project root. Coordinates are in um.

# ============================================================================
# Drawing helpers
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal1, with 0.06 of metal1 on every side
proc mcon {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.145
}

proc via1 {x y} {
    square via1 $x $y 0.13
    square m1 $x $y 0.16
    square m2 $x $y 0.16
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.19
    square m3 $x $y 0.19
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.21
}

proc device {name type args} {
    load $name
    box values 0 0 0 0
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sky130::${type}_draw $parameters
}

proc place {name x y {orientation 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name $orientation child 0 0
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ============================================================================
# Devices
# ============================================================================
# The band-limit MIMs are square, and their placement below is derived
# from the side, which must equal the schematic's.

set capSide 6.5

# Gate contacts of the tail and pair get no mcon from the generator, so
# each finger is tied only where an mcon is placed below. Where two guard
# rings share an edge, only one of them draws contacts on it, because each
# cell's contact cuts are generated apart and would clash.

device postamp_cell_tail sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 17 viagate 0
device postamp_cell_pair sky130_fd_pr__nfet_01v8 w 10 l 0.3 nf 18 viagate 0 gbc 0
device postamp_cell_load sky130_fd_pr__res_high_po_1p41 l 1.75 nx 4 gbc 0
device postamp_cell_sw   sky130_fd_pr__nfet_01v8 w 1   l 0.15 nf 2 glc 0 gbc 0
device postamp_cell_dio  sky130_fd_pr__nfet_01v8 w 1   l 0.5  glc 0 gbc 0
device postamp_cell_ninv sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 glc 0 gbc 0 topc 0
device postamp_cell_pinv sky130_fd_pr__pfet_01v8 w 1   l 0.15 botc 0
device postamp_cell_cap  sky130_fd_pr__cap_mim_m3_1 w $capSide l $capSide

# ============================================================================
# Floorplan
# ============================================================================
# The guard rings of the tail, pair and loads share their edges, and the
# small nfet rings share the tail ring's right edge, so one row of mcons on
# the tail ring ties every ring to vss.

load postamp_cell
set yT    0.0
set yP    11.57
set yL    20.875
set yM    [expr {24.45 + $capSide / 2.0}]
set xM    [expr {$capSide / 2.0 + 1.25}]
set xLeft  -8.0
set xRight 10.6

place postamp_cell_tail 0    $yT
place postamp_cell_pair 0    $yP
place postamp_cell_load 0    $yL
place postamp_cell_sw   8.335 4.70
place postamp_cell_dio  8.25  2.13
place postamp_cell_ninv 8.075 -0.035
place postamp_cell_pinv 9.05  -3.02
place postamp_cell_cap  -$xM $yM
place postamp_cell_cap  $xM  $yM h

# ============================================================================
# Tail
# ============================================================================
# 17 fingers at a 0.79 pitch, the outer two dummies. Odd regions are
# sources and even regions drains. The right dummy's outer region joins
# the drains, so each dummy has its source and drain on one net.

proc tail_finger {k} { return [expr {($k - 8) * 0.79}] }
proc tail_region {j} { return [expr {($j - 8.5) * 0.79}] }

# sources down to the vss bus
foreach j {0 1 3 5 7 9 11 13 15} {
    set x [tail_region $j]
    rect m1 [expr {$x - 0.115}] [expr {$yT - 5.93}] [expr {$x + 0.115}] [expr {$yT - 5.0}]
    square mcon $x [expr {$yT - 5.785}] 0.085
}
rect m1 $xLeft [expr {$yT - 6.6}] $xRight [expr {$yT - 5.64}]

# drains to the tail bus
foreach j {2 4 6 8 10 12 14 16 17} {
    set x [tail_region $j]
    via1 $x [expr {$yT + 3.4}]
    via1 $x [expr {$yT + 4.0}]
}
rect m2 -6.0 [expr {$yT + 3.1}] 6.875 [expr {$yT + 4.3}]

# gates to tg
for {set k 1} {$k <= 15} {incr k} {
    square mcon [tail_finger $k] [expr {$yT + 5.275}] 0.085
}
rect m1 [expr {[tail_finger 1] - 0.2}] [expr {$yT + 5.16}] 7.06 [expr {$yT + 5.39}]
via1 6.9 [expr {$yT + 5.35}]

# dummy gates to the ring
foreach k {0 16} {
    set x [tail_finger $k]
    rect li [expr {$x - 0.25}] [expr {$yT + 5.19}] [expr {$x + 0.25}] [expr {$yT + 5.87}]
}

# ============================================================================
# Input pair
# ============================================================================
# 18 fingers at a 0.59 pitch: dummy, A A B B B B A A A A B B B B A A, dummy.
# A is the inp device and B the inn device, each eight fingers around the
# same centre. Drains sit between fingers of one device, the tail between
# fingers of different devices and at both dummies.

proc pair_finger {k} { return [expr {($k - 8.5) * 0.59}] }
proc pair_region {j} { return [expr {($j - 9) * 0.59}] }
set fingersA {1 2 7 8 9 10 15 16}
set fingersB {3 4 5 6 11 12 13 14}

# gates A on top, B below
foreach k $fingersA {
    square mcon [pair_finger $k] [expr {$yP + 5.275}] 0.085
}
rect m1 $xLeft [expr {$yP + 5.16}] [expr {[pair_finger 16] + 0.2}] [expr {$yP + 5.39}]
foreach k $fingersB {
    square mcon [pair_finger $k] [expr {$yP - 5.275}] 0.085
}
rect m1 $xLeft [expr {$yP - 5.39}] [expr {[pair_finger 14] + 0.2}] [expr {$yP - 5.16}]

foreach k {0 17} {
    set x [pair_finger $k]
    rect li [expr {$x - 0.165}] [expr {$yP + 5.19}] [expr {$x + 0.165}] [expr {$yP + 5.87}]
}

# drains
foreach j {2 8 10 16} {
    set x [pair_region $j]
    via1 $x [expr {$yP + 3.5}]
    via1 $x [expr {$yP + 4.1}]
}
rect m2 [expr {[pair_region 2] - 0.16}] [expr {$yP + 3.2}] $xRight [expr {$yP + 4.4}]
foreach j {4 6 12 14} {
    set x [pair_region $j]
    via1 $x [expr {$yP + 1.9}]
    via1 $x [expr {$yP + 2.5}]
}
rect m2 [expr {[pair_region 4] - 0.16}] [expr {$yP + 1.6}] $xRight [expr {$yP + 2.8}]

# tail
foreach j {0 1 3 5 7 9 11 13 15 17 18} {
    set x [pair_region $j]
    via1 $x [expr {$yP - 4.1}]
    via1 $x [expr {$yP - 3.5}]
}
rect m2 [expr {[pair_region 0] - 0.16}] [expr {$yP - 4.4}] [expr {[pair_region 18] + 0.16}] [expr {$yP - 3.2}]

# tail node between the pair and the tail device
foreach x {-2.4 2.4} {
    via2 $x [expr {$yT + 3.7}]
    via2 $x [expr {$yP - 3.8}]
    rect m3 [expr {$x - 0.2}] [expr {$yT + 3.51}] [expr {$x + 0.2}] [expr {$yP - 3.61}]
}

# ============================================================================
# Loads
# ============================================================================
# Four 1.41 um strips: dummy, outp load, outn load, dummy. The dummies are
# shorted across by metal1 and held at vdd.

set resistors {-2.835 -0.945 0.945 2.835}
foreach x {-2.835 2.835} {
    rect m1 [expr {$x - 0.655}] [expr {$yL - 2.925}] [expr {$x + 0.655}] [expr {$yL + 2.925}]
}
foreach x $resistors {
    via1 [expr {$x - 0.3}] [expr {$yL + 1.9}]
    via1 [expr {$x + 0.3}] [expr {$yL + 1.9}]
}
rect m2 -3.49 [expr {$yL + 1.35}] $xRight [expr {$yL + 2.45}]

# Load bottoms down to the drain buses, and up into the bottom plate of
# the capacitor on their own side.
foreach {x ybus} [list -0.945 [expr {$yP + 3.8}] 0.945 [expr {$yP + 2.2}]] {
    via1 $x [expr {$yL - 1.9}]
    via2 $x [expr {$yL - 1.9}]
    via2 $x $ybus
    rect m3 [expr {$x - 0.2}] [expr {$ybus - 0.19}] [expr {$x + 0.2}] [expr {$yM - $capSide / 2.0 + 0.3}]
}

# ============================================================================
# Band-limit capacitors
# ============================================================================
# Two MIMs, mirrored about the pair's axis with their bottom-plate strips
# in the middle. The left one has outp on its bottom plate and outn on
# its top, the right one the other way round. Each top plate comes down
# in metal4 and crosses over the load to the other output's column. At
# any side the MIMs start at y = 24.45 and their bottom plates end 0.32
# from the axis, so the columns and the metal4 drops always land.

foreach {xplate ycross xcolumn} [list -3.0 20.5 0.945 3.0 21.5 -0.945] {
    rect m4 [expr {$xplate - 0.2}] [expr {$ycross - 0.2}] [expr {$xplate + 0.2}] [expr {$yM - $capSide / 2.0 + 0.75}]
    rect m4 [expr {min($xplate, $xcolumn) - 0.2}] [expr {$ycross - 0.2}] \
        [expr {max($xplate, $xcolumn) + 0.2}] [expr {$ycross + 0.2}]
    via3 $xcolumn $ycross
}

# ============================================================================
# Enable and bias
# ============================================================================
# Sources reach their rings through li straps.

# vss sources: switch, diode and inverter nfet
rect li 7.20 4.54 7.94 4.86
rect li 7.20 1.97 7.94 2.29
rect li 7.20 0.0 7.94 0.24

# tg from the tail gates to the switch
via1 8.335 4.70
rect m2 6.74 5.19 8.495 5.51
rect m2 8.175 4.54 8.495 5.51

# ib: switch, diode drain and gate
via1 8.815 4.45
via1 8.645 2.13
rect m2 8.655 2.13 8.975 4.61
rect m2 8.655 2.9 $xRight 3.3
rect m1 8.53 2.63 8.76 3.02
rect m1 8.02 2.79 8.76 3.02

# enb: inverter drains and the switch's off gate
via1 8.095 3.76
via1 8.295 0.12
via1 8.83 -3.20
rect m2 7.74 -3.36 8.06 3.92
rect m2 7.74 -0.04 8.455 0.28
rect m2 7.74 -3.36 8.99 -3.04

# en: inverter gates and the switch's on gate
rect m1 8.43 5.36 9.36 5.59
via1 9.2 5.55
via2 9.2 5.55
rect m1 7.93 -0.52 8.96 -0.29
via1 8.8 -0.45
via2 8.8 -0.45
via1 9.05 -2.38
via2 9.05 -2.38
rect m3 9.0 -2.57 9.4 5.74
rect m3 8.61 -0.64 9.4 -0.26

# vdd: inverter source and n-tap ring
rect li 9.185 -3.36 9.925 -3.04
mcon 9.6 -4.175
via1 9.6 -4.175
via2 9.6 -4.175
rect m3 9.41 -4.365 10.5 -3.985
rect m3 10.1 -4.365 10.5 [expr {$yL + 2.1}]
via2 10.3 [expr {$yL + 1.9}]

# ============================================================================
# Ports
# ============================================================================

pin vdd  m2 -3.49 [expr {$yL + 1.35}] $xRight [expr {$yL + 2.45}] 1
pin vss  m1 $xLeft [expr {$yT - 6.6}] $xRight [expr {$yT - 5.64}] 2
pin inp  m1 $xLeft [expr {$yP + 5.16}] [expr {$xLeft + 0.5}] [expr {$yP + 5.39}] 3
pin inn  m1 $xLeft [expr {$yP - 5.39}] [expr {$xLeft + 0.5}] [expr {$yP - 5.16}] 4
pin outp m2 [expr {$xRight - 0.5}] [expr {$yP + 3.2}] $xRight [expr {$yP + 4.4}] 5
pin outn m2 [expr {$xRight - 0.5}] [expr {$yP + 1.6}] $xRight [expr {$yP + 2.8}] 6
pin ib   m2 [expr {$xRight - 0.5}] 2.9 $xRight 3.3 7
pin en   m3 9.0 1.0 9.4 1.4 8

# ============================================================================
# Output
# ============================================================================

select top cell
gds write build/gds/postamp_cell.gds
quit -noprompt

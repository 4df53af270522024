# ISSRA 10T bitcell

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cell issra_bitcell

# set the contact and gate centres of the core strips in um, mirrored about the supply contact
# Contacts on the 0.20 and 0.15 um strips need 0.30 um pads, which must stay
# 0.07 um from the gate poly (Gat.d), so contact-to-gate space is 0.14 um there.
set c0 0.30
set g0 [expr {$c0 + 0.285}]
set c1 [expr {$g0 + 0.285}]
set g1 [expr {$c1 + 0.35}]
set axis [expr {$g1 + 0.35}]
set g2 [expr {2 * $axis - $g1}]
set c3 [expr {2 * $axis - $c1}]
set g3 [expr {2 * $axis - $g0}]
set c4 [expr {2 * $axis - $c0}]

# set the read strips to the right of the core, which need no pads and keep 0.11 um
set r0 [expr {$c4 + 0.51}]
set rg0 [expr {$r0 + 0.255}]
set r1 [expr {$r0 + 0.51}]
set rg1 [expr {$r0 + 0.765}]
set r2 [expr {$r0 + 1.02}]

# size the cell so that the n-well encloses the read PMOS strip by 0.31 um
set width [expr {$r2 + 0.46}]
set height 3.80

source [file join [file dirname [info script]] draw.tcl]

# paint a shape of the core and its mirror image about the core axis
proc pair {layer x1 y1 x2 y2} {
    global axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

# paint a square of side 2 * half centred at x, y
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# start an empty cell
cellname rename (UNNAMED) $cell
box 0 0 0 0

# draw the n-well, taps and rails
# Substrate contacts sit 0.09 um above the cell's edge, so that the flipped row's
# contacts are 0.18 um away (Cnt.b).
rect nwell 0 1.90 $width $height
rect psd 0.24 0 [expr {$width - 0.24}] 0.32
rect nsd 0.24 3.26 [expr {$width - 0.24}] 3.56
foreach x [list 0.60 1.50 2.40 3.30 4.20] {
    square psc $x 0.17 0.08
    square nsc $x 3.41 0.08
}
rect m1 0 0 $width 0.25
rect m1 0 3.26 $width $height

# draw the core NMOS strip, W 0.20: WBL, WWL, Q, QB gate, VSS, Q gate, QB, WWL, WBLB
pair ndiff [expr {$c0 - 0.15}] 1.15 $axis 1.35
foreach x [list $c0 $c1 $axis] {
    pair ndiff [expr {$x - 0.15}] 1.10 [expr {$x + 0.15}] 1.40
    pair ndc [expr {$x - 0.08}] 1.17 [expr {$x + 0.08}] 1.33
}

# draw the core PMOS strip, W 0.15
pair pdiff [expr {$c1 - 0.15}] 2.475 $axis 2.625
foreach x [list $c1 $axis] {
    pair pdiff [expr {$x - 0.15}] 2.40 [expr {$x + 0.15}] 2.70
    pair pdc [expr {$x - 0.08}] 2.47 [expr {$x + 0.08}] 2.63
}

# join the write access gates, L 0.13, by a poly bar under the strip
pair poly [expr {$g0 - 0.065}] 0.47 [expr {$g0 + 0.065}] 1.53
rect poly [expr {$g0 - 0.065}] 0.47 [expr {$g3 + 0.065}] 0.63

# draw the inverter gates, L 0.13 over NMOS and 0.26 over PMOS
pair poly [expr {$g1 - 0.065}] 0.97 [expr {$g1 + 0.065}] 1.57
pair poly [expr {$g1 - 0.13}] 2.26 [expr {$g1 + 0.13}] 2.88
rect poly [expr {$g1 - 0.15}] 1.57 [expr {$g1 + 0.15}] 1.87
rect poly [expr {$g1 - 0.13}] 1.87 [expr {$g1 + 0.13}] 2.26
rect poly [expr {$g2 - 0.065}] 1.57 [expr {$g2 + 0.065}] 1.96
rect poly [expr {$g2 - 0.15}] 1.96 [expr {$g2 + 0.15}] 2.26

# draw the read strips, W 0.30: supply, QB gate, RD, RWL or RWLB gate, RBL
rect ndiff [expr {$r0 - 0.15}] 1.10 [expr {$r2 + 0.15}] 1.40
rect pdiff [expr {$r0 - 0.15}] 2.40 [expr {$r2 + 0.15}] 2.70
foreach x [list $r0 $r1 $r2] {
    square ndc $x 1.25 0.08
    square pdc $x 2.55 0.08
}
rect poly [expr {$rg0 - 0.065}] 0.92 [expr {$rg0 + 0.065}] 2.88
rect poly [expr {$rg0 - 0.235}] 1.57 [expr {$rg0 + 0.065}] 1.87
rect poly [expr {$rg1 - 0.065}] 0.67 [expr {$rg1 + 0.065}] 1.58
square poly $rg1 0.82 0.15
rect poly [expr {$rg1 - 0.065}] 2.12 [expr {$rg1 + 0.065}] 3.12
square poly $rg1 2.97 0.15

# strap the storage nodes from NMOS to PMOS
pair m1 [expr {$c1 - 0.08}] 1.12 [expr {$c1 + 0.08}] 2.68

# route QB onto both inverter gates on the lower track
rect m1 [expr {$g1 - 0.08}] 1.64 [expr {$rg0 - 0.005}] 1.80
square pc $g1 1.72 0.08
rect m1 [expr {$g1 - 0.08}] 1.59 [expr {$g1 + 0.08}] 1.85
square pc [expr {$rg0 - 0.085}] 1.72 0.08
rect m1 [expr {$rg0 - 0.165}] 1.59 [expr {$rg0 - 0.005}] 1.85

# route Q onto the other gate on the upper track
rect m1 [expr {$c1 - 0.08}] 2.03 [expr {$g2 + 0.08}] 2.19
square pc $g2 2.11 0.08
rect m1 [expr {$g2 - 0.08}] 1.98 [expr {$g2 + 0.08}] 2.24

# strap the supply contacts to the rails
foreach x [list $axis $r0] {
    rect m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 1.38
    rect m1 [expr {$x - 0.08}] 2.42 [expr {$x + 0.08}] $height
}

# strap the read output and the read bitline
rect m1 [expr {$r1 - 0.08}] 1.12 [expr {$r1 + 0.08}] 2.68
rect m1 [expr {$r2 - 0.105}] 1.12 [expr {$r2 + 0.105}] 2.68
square v1 $r2 2.00 0.10

# drop the write bitline contacts down to via1
pair m1 [expr {$c0 - 0.105}] 0.79 [expr {$c0 + 0.105}] 1.38
pair v1 [expr {$c0 - 0.10}] 0.85 [expr {$c0 + 0.10}] 1.05

# lift WWL from the poly bar to metal3
set x [expr {$c1 - 0.11}]
square poly $x 0.55 0.15
square pc $x 0.55 0.08
square v1 [expr {$x + 0.30}] 0.55 0.10
square v2 [expr {$x + 0.50}] 0.55 0.10
rect m1 [expr {$x - 0.13}] 0.445 [expr {$x + 0.445}] 0.655
rect m2 [expr {$x + 0.155}] 0.45 [expr {$x + 0.905}] 0.65

# lift RWL from below the read strip to the middle metal3 track
set x [expr {$r0 + 0.41}]
square pc $rg1 0.82 0.08
square v1 $x 0.82 0.10
square v2 $x 1.70 0.10
rect m1 [expr {$x - 0.145}] 0.715 [expr {$rg1 + 0.13}] 0.925
rect m2 [expr {$x - 0.10}] 0.675 [expr {$x + 0.10}] 1.845

# lift RWLB from above the read strip to the upper metal3 track
square pc $rg1 2.97 0.08
square v1 $x 2.97 0.10
square v2 [expr {$x - 0.20}] 2.97 0.10
rect m1 [expr {$x - 0.145}] 2.865 [expr {$rg1 + 0.13}] 3.075
rect m2 [expr {$x - 0.60}] 2.87 [expr {$x + 0.145}] 3.07

# run bitlines along the column and word lines along the row
foreach x [list $c0 $c4 $r2] {
    rect m2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height
}
rect m3 0 1.60 $width 1.80
rect m3 0 2.87 $width 3.07

# stop WWL short of both sides
# The array joins WWL within each byte and cuts it between the bytes, so the track ends
# 0.15 um inside the cell and abutting cells leave 0.30 um, clear of the 0.21 um Metal3 space.
set wwl_end 0.15
rect m3 $wwl_end 0.45 [expr {$width - $wwl_end}] 0.65

# label the ports in the schematic's order
set top [expr {$height - 0.30}]
label_port WBL  m2 [expr {$c0 - 0.10}] $top [expr {$c0 + 0.10}] [expr {$top + 0.20}] 1 bidirectional signal
label_port WBLB m2 [expr {$c4 - 0.10}] $top [expr {$c4 + 0.10}] [expr {$top + 0.20}] 2 bidirectional signal
label_port WWL  m3 0.20 0.45 0.40 0.65 3 input signal
label_port RWL  m3 0.10 1.60 0.30 1.80 4 input signal
label_port RWLB m3 0.10 2.87 0.30 3.07 5 input signal
label_port RBL  m2 [expr {$r2 - 0.10}] $top [expr {$r2 + 0.10}] [expr {$top + 0.20}] 6 output signal
label_port VDDA m1 0.10 3.50 0.30 3.70 7 inout power
label_port VSS  m1 0.10 0.02 0.30 0.22 8 inout ground

# write the views
select top cell
file mkdir $out
cd $out
save $cell
gds write $cell
puts "issra_bitcell: [format %.2f $width] x [format %.2f $height] um written to $out"
quit -noprompt

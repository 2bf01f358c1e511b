# fe_core: the charge-sensitive core of dogwood-drain, drawn in Magic.

load fe_core -silent
units microns
snap internal

# PAINT, um
proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr min($x1,$x2)]] [format %.3fum [expr min($y1,$y2)]] \
        [format %.3fum [expr max($x1,$x2)]] [format %.3fum [expr max($y1,$y2)]]
    paint $layer
}
proc c {layer x y w h} {
    r $layer [expr $x-$w/2.] [expr $y-$h/2.] [expr $x+$w/2.] [expr $y+$h/2.]
}
# via stack from metal lo to metal hi at x, y
proc stack {x y lo hi} {
    set via {0 via1 via2 via3 via4}
    set vsz {0 0.26 0.28 0.32 1.18}
    set pad {0 0.40 0.44 0.50 1.20 1.60}
    for {set m $lo} {$m <= $hi} {incr m} {
        c metal$m $x $y [lindex $pad $m] [lindex $pad $m]
        if {$m < $hi} {c [lindex $via $m] $x $y [lindex $vsz $m] [lindex $vsz $m]}
    }
}
proc pin {name n layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}

# DEVICES: a generator cell with its origin at x, y
proc place {dev name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$args
    set fb [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set dx [expr $x + [lindex $fb 0]]
    set dy [expr $y + [lindex $fb 1]]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [format %.3fum [expr abs($dx)]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [format %.3fum [expr abs($dy)]]}
    select clear
}

# role of a position in either 7 x 7 array
proc role {row col} {
    if {$row < 0 || $row > 6 || $col < 0 || $col > 6} {return none}
    if {$row == 3 && $col == 3} {return centre}
    if {$row >= 1 && $row <= 5 && $col >= 1 && $col <= 5} {return unit}
    return dummy
}

# MIM ARRAY: 12 x 12 um units; top plate met4, bottom plate met3 with its
# via3 on the right. The pitch leaves room for CSAOUT between two dummies.
set mx 16.4
set my 14.4
proc mx {col} {expr ($col - 3) * $::mx}
proc my {row} {expr (3 - $row) * $::my}
# via4 may not sit on the MIM contact, so the top plate gets a met4 skirt
# over the bottom plate's edges, where via4 lands above it; every unit alike,
# so that met5 crossing it sees no CSAOUT
proc skirts {x y} {
    foreach s {-1 1} {
        r metal4 [expr $x - 6.93] [expr $y + $s * 5.7] [expr $x + 6.03] [expr $y + $s * 7.0]
    }
    r metal4 [expr $x - 6.93] [expr $y - 7.0] [expr $x - 6.5] [expr $y + 7.0]
    r metal4 [expr $x + 5.0] [expr $y - 7.0] [expr $x + 6.03] [expr $y + 7.0]
}
set xcsa 24.2
for {set row 0} {$row < 7} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        # the dummy below C_F's column gives its place to C_INJ
        if {$row == 6 && $col == 3} continue
        set x [mx $col]
        set y [my $row]
        place cap_mim_m3_1 C${row}_$col $x $y w 12 l 12
        set kind [role $row $col]
        if {$kind == "dummy"} {
            # both plates to AVSS: top to bottom, bottom to the next dummies,
            # except where CSAOUT leaves
            r metal4 [expr $x + 4.9] [expr $y - 5] [expr $x + 6.6] [expr $y + 5]
            if {[role $row [expr $col + 1]] == "dummy" && !($row == 6 && $col == 4)} {
                r metal3 [expr $x + 6] [expr $y - 3] [expr [mx [expr $col + 1]] - 6] [expr $y + 3]
            }
            if {[role [expr $row + 1] $col] == "dummy"} {
                r metal3 [expr $x - 3] [expr [my [expr $row + 1]] + 6] [expr $x + 3] [expr $y - 6]
            }
            continue
        }
        # C_F and C_O: met5 tracks at x - 4.6 and x + 1.8; bottom plate to the
        # CSAOUT grid
        skirts $x $y
        c via2 [expr $x + 6.0] $y 0.28 0.28
        if {$kind == "centre"} {
            c via4 [expr $x + 1.8] [expr $y + 6.4] 1.18 1.18
            continue
        }
        c via4 [expr $x - 4.6] [expr $y + 6.4] 1.18 1.18
        # the second track, except where IN runs below C_F
        if {$col != 3 || $row < 3} {c via4 [expr $x + 1.8] [expr $y + 6.4] 1.18 1.18}
    }
}
# CSAOUT: bottom plates joined by a met2 grid under their via3 side, so
# that no CSAOUT metal lies in the gaps beside the met5 tracks; out on met3
# between bottom dummies 4 and 5
for {set i 1} {$i <= 5} {incr i} {
    r metal2 [expr [mx 1] + 5.7] [expr [my $i] - 0.5] [expr [mx 5] + 6.3] [expr [my $i] + 0.5]
    r metal2 [expr [mx $i] + 5.7] [expr [my 5] - 0.5] [expr [mx $i] + 6.3] [expr [my 1] + 0.5]
}
# SHIN: two met5 tracks up each C_O column, joined above the array; the
# second track of C_F's column is IN below C_F. Every unit has both tracks
# over it, so C_F and C_O see the same met5.
set ytop [expr [my 0] + 8]
for {set col 1} {$col <= 5} {incr col} {
    r metal5 [expr [mx $col] - 5.4] [expr [my 5] + 5.5] [expr [mx $col] - 3.8] [expr $ytop + 1.6]
    set yb [expr {$col == 3 ? [my 2] + 5.5 : [my 5] + 5.5}]
    r metal5 [expr [mx $col] + 1.0] $yb [expr [mx $col] + 2.6] [expr $ytop + 1.6]
}
set xshin 60.0
r metal5 [expr [mx 1] - 5.4] $ytop [expr $xshin + 0.8] [expr $ytop + 1.6]

# MIN: 24 fingers of 10 um, the outer two are dummies on AVSS
set ym -60.785
place nfet_01v8_lvt MIN 0 $ym w 10 l 0.5 nf 24 viagl 100 viagr 100
proc fx {k} {expr -9.48 + 0.79 * $k}
for {set k 0} {$k <= 24} {incr k} {
    # odd columns are sources, the two outer ones belong to the dummies
    set y [expr {($k % 2 || $k == 0 || $k == 24) ? $ym + 2 : $ym - 2}]
    c metal1 [fx $k] $y 0.32 2.0
    c via1 [fx $k] $y 0.26 1.7
}
foreach s {-1 1} {
    # gate bars over fingers 1 to 22; dummy gates to their outer diffusion
    r metal1 -8.525 [expr $ym + $s * 5.16] 8.525 [expr $ym + $s * 5.55]
    r metal1 [expr $s * 9.595] [expr $ym + 4.95] [expr $s * 9.2] [expr $ym + 5.39]
    # AVSS strap onto the guard ring
    c metal1 [expr $s * 10.05] [expr $ym + 2] 0.33 2.0
    c via1 [expr $s * 10.05] [expr $ym + 2] 0.26 1.7
    stack 1.8 [expr $ym + $s * 5.355] 1 5
}
r metal2 -14.6 [expr $ym + 1] 10.4 [expr $ym + 3]
r metal2 -8.1 [expr $ym - 3] 14.6 [expr $ym - 1]
# dummy MIM ring down to AVSS, on to the shield under IN
set ysh -68.77
r metal3 -14.6 [expr [my 6] - 6] -13.0 [expr $ysh - 0.8]
c via2 -13.8 [expr $ym + 2] 0.28 1.7
c via3 -13.8 $ysh 0.32 1.2

# PMOS ARRAY: a unit is A (CSAOUT to the middle node) above B (middle node
# to the drain); shared guard rings make one n-well on CSAOUT.
set px 21.43
set py 4.3
set yp0 -75.225
proc px {col} {expr ($col - 3) * $::px}
proc py {row} {expr $::yp0 - $row * $::py}
for {set row 0} {$row < 7} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        set x [px $col]
        set y [py $row]
        place pfet_01v8 P${row}_${col}b $x $y w 0.84 l 20 topc 0 botc 1
        place pfet_01v8 P${row}_${col}a $x [expr $y + 2.15] w 0.84 l 20 topc 1 botc 0
        # middle node; source of A to the ring
        r metal1 [expr $x + 10.03] [expr $y - 0.24] [expr $x + 10.26] [expr $y + 2.39]
        r locali [expr $x - 10.66] [expr $y + 1.65] [expr $x - 10.2] [expr $y + 2.3]
        if {[role $row $col] == "dummy"} {
            # every terminal to the ring
            r locali [expr $x - 10.66] [expr $y - 0.12] [expr $x - 10.2] [expr $y + 0.48]
            r locali [expr $x + 10.2] [expr $y - 0.12] [expr $x + 10.66] [expr $y + 2.3]
            r locali [expr $x - 0.5] [expr $y + 2.7] [expr $x + 0.5] [expr $y + 3.2]
            r locali [expr $x - 0.5] [expr $y - 1.05] [expr $x + 0.5] [expr $y - 0.55]
            continue
        }
        # drain and both gates up to met2
        r metal1 [expr $x - 10.55] [expr $y - 0.24] [expr $x - 10.03] [expr $y + 0.6]
        c via1 [expr $x - 10.29] [expr $y + 0.18] 0.26 0.26
        foreach yg {2.75 -0.59} {
            c metal1 $x [expr $y + $yg] 0.4 0.42
            c via1 $x [expr $y + $yg] 0.26 0.26
        }
        if {[role $row $col] == "centre"} {
            stack [expr $x - 10.29] [expr $y + 0.18] 2 5
        } else {
            r metal2 [expr $x - 10.5] [expr $y - 0.02] [expr $x - 8.4] [expr $y + 0.38]
            c via2 [expr $x - 8.95] [expr $y + 0.18] 0.28 0.28
        }
    }
}
set ybus [expr [py 6] - 2]
for {set col 1} {$col <= 5} {incr col} {
    set x [px $col]
    # VGG on met2 and SHIN on met3, down each column to their buses
    r metal2 [expr $x - 0.2] [expr [py 1] + 2.96] [expr $x + 0.2] [expr $ybus - 2.2]
    r metal3 [expr $x - 9.15] [expr [py 1] + 0.38] [expr $x - 8.75] [expr $ybus - 0.6]
}
r metal3 [expr [px 1] - 9.15] [expr $ybus - 0.9] [expr $xshin + 0.4] [expr $ybus - 0.3]
r metal2 -70 [expr $ybus - 2.2] [expr [px 5] + 0.2] [expr $ybus - 1.6]
r metal5 [expr $xshin - 0.8] [expr $ybus - 1.4] [expr $xshin + 0.8] $ytop
stack $xshin [expr $ybus - 0.6] 3 5
# CSAOUT along the top row of dummies, whose gates are tied to the ring
for {set col 0} {$col < 7} {incr col} {
    c metal1 [px $col] [expr [py 0] + 2.75] 0.4 0.42
    c via1 [px $col] [expr [py 0] + 2.75] 0.26 0.26
}
r metal2 [expr [px 0] - 0.2] [expr [py 0] + 2.5] [expr [px 6] + 0.2] [expr [py 0] + 3.0]
r metal3 [expr $xcsa - 0.4] [expr [my 5] + 0.4] [expr $xcsa + 0.4] [expr [py 0] + 2.5]
c via2 $xcsa [my 5] 0.28 0.28
c via2 $xcsa [expr [py 0] + 2.75] 0.28 0.28

# IN on met5: C_F, both MIN gate bars, across MIN and down to M1's drain
# over a met4 shield on AVSS that keeps it off the n-well (CSAOUT), with a
# hole for M1's via stack
r metal5 1.0 7.4 2.6 [expr $ym - 6.2]
r metal5 -11.09 [expr $ym - 0.8] 2.6 [expr $ym + 0.8]
r metal5 -11.09 $ym -9.49 [expr [py 3] - 0.62]
set y3 [py 3]
r metal4 -14.6 [expr $ysh - 0.8] -11.9 [expr $ysh + 0.8]
r metal4 -11.9 [expr $y3 + 1.18] -8.7 [expr $ym - 5.0]
r metal4 -11.9 [expr $y3 - 1.5] -11.29 [expr $y3 + 1.18]
r metal4 -9.29 [expr $y3 - 1.5] -8.7 [expr $y3 + 1.18]
r metal4 -11.9 [expr $y3 - 1.5] -8.7 [expr $y3 - 0.82]

# C_INJ: 4.16 x 4.16 um (37 fF; its edges add about 3 fF to IN in the
# extraction, 40 fF in all) in the ring's place below C_F's column, its plate
# centred under IN's met5 track and 2.4 um below the C_O unit above, as the
# units are spaced; C_F's skirts, and a via4 from IN to its top skirt as on C_F.
# The generator's plate sits 0.73 um left of the cell's origin.
set cw 4.16
set xj [expr 1.8 + 0.73]
set yj [expr [my 6] + 6 - $cw / 2]
place cap_mim_m3_1 CINJ $xj $yj w $cw l $cw
set cl [expr $xj - $cw / 2 - 0.73]
set cr [expr $cl + $cw]
set ct [expr $yj + $cw / 2]
set cb [expr $ct - $cw]
r metal4 [expr $cl - 0.2] [expr $ct - 0.3] [expr $cr + 0.76] [expr $ct + 1.0]
r metal4 [expr $cl - 0.2] [expr $cb - 1.0] [expr $cr + 0.76] [expr $cb + 0.3]
r metal4 [expr $cl - 0.2] [expr $cb - 1.0] [expr $cl + 0.23] [expr $ct + 1.0]
r metal4 [expr $cr - 0.27] [expr $cb - 1.0] [expr $cr + 0.76] [expr $ct + 1.0]
c via4 1.8 [expr $ct + 0.4] 1.18 1.18
# INJ: by via2 on met2 to the right edge, away from IN, under the dummies'
# AVSS met3 and CSAOUT's met3, with an AVSS met3 patch under SHIN's met5
c via2 [expr $cr + 0.73] $yj 0.28 0.28
set xedge 76.0
r metal2 [expr $cr + 0.55] [expr $yj - 0.2] $xedge [expr $yj + 0.2]
r metal3 [expr [mx 6] + 6.3] [expr $yj - 1.0] [expr $xshin + 1.6] [expr $yj + 1.0]
# the ring's bottom row goes on under C_INJ on met3, to dummy 6,4
r metal3 -6.5 [expr [my 6] - 3] [expr [mx 4] - 6] [expr [my 6] - 1]

# RSW: 20 x 50 um of snake, both ends at the bottom: IN right, SWM left
set xr -67.255
set yr -23.835
place res_high_po_0p35 RSW $xr $yr w 0.35 l 50 nx 20 snake 1
foreach s {-1 1} {
    set xt [expr $xr + $s * 7.885]
    c mcon $xt -47.755 0.17 1.9
    c metal1 $xt -47.755 0.32 2.1
}
set xin [expr $xr + 7.885]
set xswm [expr $xr - 7.885]
stack $xin -47.5 1 5
r metal5 [expr $xin - 0.8] -46.7 [expr $xin + 0.8] -51.2
r metal5 [expr $xin - 0.8] -51.2 2.6 -49.6
# SWF beside MIN: drain to CSAOUT, source on met4 to RSW, gate on met2
set xs 18.0
set ys -58.0
place nfet_01v8 SWF $xs $ys w 0.42 l 0.15 topc 1 botc 0
r metal1 [expr $xs + 0.105] [expr $ys - 0.32] [expr $xcsa + 0.2] [expr $ys + 0.01]
stack $xcsa [expr $ys - 0.15] 1 3
r metal1 16.0 [expr $ys - 0.32] [expr $xs - 0.105] [expr $ys + 0.01]
stack 16.2 [expr $ys - 0.15] 1 4
r metal4 15.9 [expr $ys - 0.15] 16.5 -53.0
r metal4 [expr $xswm - 0.3] -53.6 16.5 -53.0
stack $xswm -47.5 1 4
r metal4 [expr $xswm - 0.3] -53.6 [expr $xswm + 0.3] -47.5
r metal1 [expr $xs - 0.145] [expr $ys + 0.215] [expr $xs + 0.145] [expr $ys + 1.5]
stack $xs [expr $ys + 1.3] 1 2
# D1: tie-down of SWF's gate, under CFRST's met2 and up to it by via1.
# CFRST's 58 um of met2 give the 0.063 um2 gate a ratio of 671, over met2's
# 400. With the kit's least diode (0.45 x 0.45) Magic's check passes the net
# up to about 1 mm of met2; it adds 0.3 fF, and 2 pA at 70 C, to a driven net.
set xd 20.4
place diode_pw2nd_05v5 D1 $xd [expr $ys + 1.3] w 0.45 l 0.45
stack $xd [expr $ys + 1.3] 1 2

# PORTS, in the schematic's order
pin IN 1 metal5 1.0 -48 2.6 -47
pin CSAOUT 2 metal3 [expr $xcsa - 0.4] -52 [expr $xcsa + 0.4] -51
pin FOLD 3 metal2 13.6 [expr $ym - 3] 14.6 [expr $ym - 1]
pin VGG 4 metal2 -70 [expr $ybus - 2.2] -69 [expr $ybus - 1.6]
pin SHIN 5 metal5 [expr $xshin - 0.8] -60 [expr $xshin + 0.8] -59
pin CFRST 6 metal2 $xs [expr $ys + 1.08] 76.0 [expr $ys + 1.52]
pin AVSS 7 metal2 -14.6 [expr $ym + 1] -13.6 [expr $ym + 3]
pin INJ 8 metal2 [expr $xedge - 1] [expr $yj - 0.2] $xedge [expr $yj + 0.2]

select top cell
file mkdir build/layout
gds write build/layout/fe_core.gds
quit -noprompt

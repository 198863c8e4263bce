# ldo_ea layout

set output build/layout/ldo_ea.gds
set top ldo_ea
source [file join [file dirname [info script]] draw.tcl]

# Transistors: finger width, length, fingers, then drain, gate and source.
# Every finger stays in the model bin of the schematic's device, so devices
# of 40 to 80 um have fingers of 20 to 30 um. The input pair halves stand
# in two rows as a common centroid, MN1A and MN2A below MN2B and MN1B, with
# a dummy at each end of a row.
set transistors {
    MNLD   nfet 0.5  20  1  {nl nl gnd}
    MNFA   nfet 8    1   1  {fax iadapt gnd}
    MNFL   nfet 4    2   1  {pa nl fax}
    MNRT   nfet 2    2   1  {rtail nb gnd}
    MNR1   nfet 8    2   1  {rd inn rtail}
    MNR2   nfet 8    2   1  {cmp inp rs}
    MNS    nfet 2    1   1  {nready cmp nset}
    MNSB   nfet 2    1   1  {nset bgood gnd}
    MNH    nfet 2    1   1  {nready ready gnd}
    MNI    nfet 1    0.5 1  {ready nready gnd}
    MNRI   nfet 1    0.5 1  {rdyn ready gnd}
    MNOT   nfet 8    2   1  {otail nb gnd}
    MNO1   nfet 8    2   1  {od inn otail}
    MNO2   nfet 8    2   1  {ocmp inp os}
    MNOI   nfet 0.5  2   1  {ofast ocmp gnd}
    MNON1  nfet 0.5  1   1  {over_enable rdyn gnd}
    MNON2  nfet 0.5  1   1  {over_enable oslow gnd}
    MNUT   nfet 8    2   1  {utail nb gnd}
    MNU1   nfet 8    2   1  {ucmp inn us}
    MNU2   nfet 8    2   1  {ud inp utail}
    MNUI   nfet 0.5  2   1  {ufast ucmp gnd}
    MNUN1  nfet 0.5  1   1  {under_enable rdyn gnd}
    MNUN2  nfet 0.5  1   1  {under_enable uslow gnd}
    MNB    nfet 4    2   1  {nb nb gnd}
    MNT    nfet 3.5  2   1  {tail nb gnd}
    MNTD   nfet 24   2   2  {td td gnd}
    MNDA   nfet 20   2   1  {gnd gnd gnd}
    MN1A   nfet 20   2   1  {f1 inp s1}
    MN2A   nfet 20   2   1  {f2 inn s2}
    MNDB   nfet 20   2   1  {gnd gnd gnd}
    MNDC   nfet 20   2   1  {gnd gnd gnd}
    MN2B   nfet 20   2   1  {f2 inn s2}
    MN1B   nfet 20   2   1  {f1 inp s1}
    MNDD   nfet 20   2   1  {gnd gnd gnd}
    MN3A   nfet 24   4   1  {m1 m1 sm3}
    MN4A   nfet 24   4   1  {out m1 sm4}
    MN4B   nfet 24   4   1  {out m1 sm4}
    MN3B   nfet 24   4   1  {m1 m1 sm3}
    MPL    pfet 2    2   1  {nlc pb vin}
    MPLC   pfet 2    1   1  {nl ibias nlc}
    MPB    pfet 8    2   1  {pb pb vin}
    MPT    pfet 4    2   1  {ntc pb vin}
    MPTC   pfet 4    1   1  {nb ibias ntc}
    MPBG   pfet 2    4   1  {bgood pb vin}
    MPW2   pfet 0.5  20  1  {wr gnd vin}
    MPW1   pfet 0.5  20  1  {nready gnd wr}
    MPI    pfet 2    0.5 1  {ready nready vin}
    MPRI   pfet 1    0.5 1  {rdyn ready vin}
    MPRC   pfet 4    1   1  {cmp ibias rc}
    MPOC   pfet 4    1   1  {ocmp ibias orc}
    MPOI   pfet 1    2   1  {ofast ocmp vin}
    MPON1  pfet 4    1   1  {on1 rdyn vin}
    MPON2  pfet 4    1   1  {over_enable oslow on1}
    MPUC   pfet 4    1   1  {ucmp ibias urc}
    MPUI   pfet 1    2   1  {ufast ucmp vin}
    MPUN1  pfet 4    1   1  {un1 rdyn vin}
    MPUN2  pfet 4    1   1  {under_enable uslow un1}
    MPTA   pfet 30   2   2  {tc pa sta}
    MPTAC  pfet 24   1   1  {td ibias tc}
    MPFA   pfet 20   2   4  {pa pa sfa}
    MPFA1A pfet 20   2   2  {f1 pa sfa1}
    MPFA2A pfet 20   2   2  {f2 pa sfa2}
    MPFA2B pfet 20   2   2  {f2 pa sfa2}
    MPFA1B pfet 20   2   2  {f1 pa sfa1}
    MC1    pfet 24   1   1  {m1 ibias f1}
    MC2    pfet 24   1   1  {out ibias f2}
}

# Interdigitated arrays: finger width and length, the net of every diffusion
# contact from the left, then the gate net of every finger
#   MNTM  MNTA on shared sources over RTD
#   MPFM  MPF1 and MPF2 on a shared source
#   MPRM, MPOM, MPUM  comparator loads on a shared source
set arrays {
    MNTM  nfet 24 2 {tail std tail std tail std tail} {td td td td td td}
    MPFM  pfet 24 8 {f1 vin f2}           {pb pb}
    MPRM  pfet 4  4 {rd vin rc}           {rd rd}
    MPOM  pfet 8  8 {od vin orc}          {od od}
    MPUM  pfet 8  8 {ud vin urc}          {ud ud}
}

# Resistor chains of res_high_po: width, segment length, segments in series,
# nets at both ends. A chain has an even count of segments, so that both
# ends are at its top.
set chains {
    RCAS 0.69 32.43  20 ibias pb
    RRDY 0.69 37.95  10 rtail rs
    RO   0.69 14.9   2  otail os
    RU   0.69 14.9   2  utail us
    RDO  0.35 34     20 ofast oslow
    RDU  0.35 34     20 ufast uslow
    RS1  1.41 9.0    2  tail s1
    RS2  1.41 9.0    2  tail s2
    RTD  1.41 2.0    2  std gnd
    RTA  1.41 16.92  2  vin sta
    RFA  1.41 12.69  2  vin sfa
    RM3  1.41 5.64   2  sm3 gnd
    RFA1 1.41 12.69  2  vin sfa1
    RFA2 1.41 12.69  2  sfa2 vin
    RM4  1.41 5.64   2  gnd sm4
}

# Capacitors at the right edge, row by row from the bottom: side, top plate
# net, bottom plate net. CRST stands first in the top row, which shortens
# the nready spine, and the enable capacitors stand beside it.
set capacitors {
    {CDO 23.2 oslow gnd  CDU 23.2 uslow gnd}
    {CBG 22.4 bgood gnd  CRDY 10 cmp gnd}
    {CRST 5 vin nready  CEO 7 over_enable gnd  CEU 7 under_enable gnd}
}

# Rows from the bottom edge. The comparators stand over their resistors in
# the first three rows, each with its nfets under its pfets, and the ready
# latch and the enable gates stand at the right end, next to their spines.
# The numbers in the second row keep those columns. The folding sources,
# cascodes, output mirror and input pair are at the right of the upper rows,
# and the free space at the left of those rows takes larger current sources.
# The halves of MPFA1 and MPFA2 and of MN3 and MN4 stand as ABBA, and their
# source resistors as a mirrored group in the top row. The numbers in the
# upper rows keep room for the pair's guard ring.
set pair_margin 2.5
set rows [list \
    resistor {RCAS RRDY RO RU RDO RDU} \
    nfet {MNLD MNFA MNFL MNRT MNR1 MNR2 5 MNUT MNU2 MNU1 MNUI 9 MNOT MNO1 MNO2
          MNOI 34.5 MNON2 MNON1 MNUN1 MNUN2 MNRI MNI MNH MNSB MNS} \
    pfet {MPL MPLC MPB MPT MPTC MPBG MPRM MPRC MPUM MPUC MPUI MPOM MPOC MPOI
          MPW2 MPW1 MPON2 MPON1 MPUN1 MPUN2 MPRI MPI} \
    pfet {MPTA MPTAC MPFA MPFA1A MPFA2A MPFA2B MPFA1B MPFM MC1 MC2} \
    nfet [list MNB MNT MNTM MNTD MN3A MN4A MN4B MN3B $pair_margin MNDA MN1A MN2A MNDB $pair_margin] \
    nfet [list RTD RTA RFA RM3 RFA1 RFA2 RM4 RS1 RS2 $pair_margin MNDC MN2B MN1B MNDD $pair_margin]]

set ports {vin gnd inp inn out ready over_enable under_enable ibias iadapt}
set probes {nready rdyn ocmp ucmp oslow uslow cmp bgood f1 f2 m1 tail}

# Inner nets joined by jumpers instead of spines
set local {f1 f2 m1 s1 s2 tail td std tc pa nl fax rd rc od orc ud urc ocmp ucmp
           rtail rs sfa sfa1 sfa2 sta sm3 sm4 otail os utail us ofast ufast
           nset wr nlc ntc on1 un1 ready rdyn pb nb}

set wide {}
set spine_width {vin 2.0 gnd 2.0}
set rail_net {nfet gnd pfet vin resistor gnd}

# Place and draw the rows and their channels. The ready latch starts from
# the share of the rising supply that CRST couples onto nready, and wiring
# to other nets lowers that share, so the nready spine stands last, beside
# vin, and the ready spine beside gnd.
plan_cell {ready gnd vin nready}
draw_cell

# Draw the guard ring of the input pair, its lower side on the gnd rail
set left [expr {[field MNDA x] - [half_width MNDA] - $pair_margin / 2.0}]
set right [expr {[field MNDB x] + [half_width MNDB] + $pair_margin / 2.0}]
set bottom [expr {[dict get $row_base 4] - 0.7}]
set upper [expr {[dict get $row_base 5] + [dict get $row_height 5] + 0.7}]
box values [internal [expr {($left + $right) / 2.0}]] [internal [expr {($bottom + $upper) / 2.0}]] \
    [internal [expr {($left + $right) / 2.0}]] [internal [expr {($bottom + $upper) / 2.0}]]
sky130::guard_ring [expr {$right - $left}] [expr {$upper - $bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type mvpsd plus_contact_type mvpsc
        sub_type psub viagb 100}]

# Stack the capacitors from the bottom edge
stack_capacitors 0.0

# Draw the spines and labels, then write the cell
draw_spines
label_nets
finish_cell

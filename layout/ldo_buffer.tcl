# ldo_buffer layout

set output build/layout/ldo_buffer.gds
set top ldo_buffer
source [file join [file dirname [info script]] draw.tcl]

# Transistors: finger width, length, fingers, then drain, gate and source.
# Every finger of a device has the same width, so its W is width times
# fingers. Devices of 20 um or more keep fingers of at least 20 um, which
# leaves them in the model bin of the one wide device that the schematic was
# designed with; narrower fingers changed the loop at ss_cold (see the design
# notes). MPAB is drawn in two halves on either side of MPIN.
set transistors {
    MNNB  nfet 4    2   1  {nbb nbb gnd}
    MNCP  nfet 1    8   1  {vcp vcn gnd}
    MNCB  nfet 1    8   1  {vcn vcn gnd}
    MNAB  nfet 8    2   1  {pab nbb gnd}
    MNBA  nfet 0.8  1   1  {abx iadapt gnd}
    MNBAL nfet 24   2   2  {pab nbb abx}
    MNOC  nfet 8    1   1  {pg vcn nc}
    MNA   nfet 20   1   2  {iadapt iadapt gnd}
    MNIV  nfet 1    0.5 1  {nover over_enable gnd}
    MNUB  nfet 2    1   1  {nub nub gnd}
    MNSU  nfet 1    0.5 1  {gu nunder nub}
    MNU1  nfet 32   1   1  {yc gu gnd}
    MNH1  nfet 1    0.5 1  {y0 nunder gnd}
    MNOB  nfet 2    1   1  {nob nob gnd}
    MNSO  nfet 1    0.5 1  {go nover nob}
    MNO1L nfet 24   2   4  {ol nbb gnd}
    MNO1  nfet 24   1   2  {oc go ol}
    MNSK  nfet 10   0.5 10 {out sd gnd}
    MNIU  nfet 1    0.5 1  {nunder under_enable gnd}
    MNU1C nfet 24   1   1  {y0 vcn yc}
    MNCR  nfet 20   2   10 {ycl ycl ycr}
    MNYR  nfet 1    0.5 1  {ycr ycr gnd}
    MNCL  nfet 4    2   1  {vin ycl y0}
    MNH2  nfet 1    0.5 1  {ycl nunder gnd}
    MNYD  nfet 1    2.5 1  {y0 y0 gnd}
    MNFY  nfet 8    0.5 1  {fyc y0 gnd}
    MNFYC nfet 8    0.5 1  {fd vcn fyc}
    MNPDD nfet 1    0.5 1  {pdd pdd gnd}
    MNPDS nfet 8    2   1  {pdd nbb gnd}
    MNPD  nfet 8    0.5 1  {pg pdd gnd}
    MNO1C nfet 24   1   1  {a0 vcn oc}
    MNAR  nfet 2    2   1  {acl nbb gnd}
    MNSD  nfet 4    0.5 1  {sd sd gnd}
    MNUY  nfet 2    0.5 1  {pud sd gnd}
    MNSR  nfet 1    1   1  {sr sr gnd}
    MNSRM nfet 2    1   1  {pud sr gnd}
    MPBB  pfet 8    2   1  {ibias ibias vin}
    MPNB  pfet 4    2   1  {nbc ibias vin}
    MPNBC pfet 4    1   1  {nbb vcp nbc}
    MPCB  pfet 4    2   1  {vcn ibias vin}
    MPCP  pfet 1    8   1  {vcp vcp vin}
    MPABA pfet 5    2   1  {pab pab vin}
    MPIN  pfet 5    2   1  {inc pab vin}
    MPABB pfet 5    2   1  {pab pab vin}
    MPINC pfet 4    1   1  {in vcp inc}
    MPO   pfet 10   2   1  {pg pgate vin}
    MPREP pfet 7.5  0.5 3  {iadapt pg vin}
    MPIV  pfet 1    0.5 1  {nover over_enable vin}
    MPUB  pfet 4    2   1  {nubc ibias vin}
    MPUBC pfet 4    1   1  {nub vcp nubc}
    MPSU  pfet 1    0.5 1  {gu under_enable nub}
    MPU1  pfet 24   2   2  {yt ibias vin}
    MPF   pfet 10   0.5 10 {out fd vin}
    MPOB  pfet 2    2   1  {nobc ibias vin}
    MPOBC pfet 2    1   1  {nob vcp nobc}
    MPSO  pfet 1    0.5 1  {go over_enable nob}
    MPH3  pfet 1    0.5 1  {a0 over_enable vin}
    MPIU  pfet 1    0.5 1  {nunder under_enable vin}
    MPU1C pfet 6    1   1  {y0 vcp yt}
    MPYR  pfet 2    2   1  {ycl ibias vin}
    MPFD  pfet 4    0.5 1  {fd fd vin}
    MPPY  pfet 2    0.5 1  {pyc fd vin}
    MPPYC pfet 2    0.5 1  {pdd vcp pyc}
    MPO1  pfet 32   2   2  {ot ibias vin}
    MPO1C pfet 6    1   1  {a0 vcp ot}
    MPCR  pfet 24   2   2  {acl acl acr}
    MPAR  pfet 1    0.5 1  {acr acr vin}
    MPCL  pfet 4    2   1  {gnd acl a0}
    MPH4  pfet 1    0.5 1  {acl over_enable vin}
    MPAD  pfet 1    0.5 1  {a0 a0 vin}
    MPSY  pfet 8    0.5 1  {syc a0 vin}
    MPSYC pfet 8    0.5 1  {sd vcp syc}
    MPUD  pfet 1    1   1  {pud pud vin}
    MPUS  pfet 1    2   1  {pud ibias vin}
    MPPU  pfet 8    1   1  {pg pud vin}
    MPSRB pfet 1    8   1  {sr ibias vin}
}

# Interdigitated array of the input mirror: finger width and length, the net
# of every diffusion contact from the left, then the gate net of every
# finger. The dummy pairs at both ends are shorted to the rail.
set arrays {
    MNIO nfet 4 4 {gnd gnd gnd nc gnd in gnd nc gnd gnd gnd}
                  {gnd gnd in in in in in in gnd gnd}
}

# Resistor chains of res_high_po_0p35: width, segment length, segments in
# series, nets at both ends. RU is RDU2 then RDU1, RO is RDO2 then RDO1, RP is RPG2
# then RPG1.
set chains {
    RU 0.35 30 36 gu nub
    RO 0.35 30 36 go nob
    RP 0.35 25 6 pgate pab
}

# Capacitors above CM, row by row from the bottom: side, top plate net,
# bottom plate net. The detector nodes take the top plates of CDU and CDO,
# so the substrate capacitance of the bottom plates loads sense instead.
set capacitors {
    {CDU 40 gu sense  CDO 40 go sense}
    {CC 22.4 in pgate  CDVN 22.4 vcn gnd  CDNB 16 nbb gnd}
    {CDVP 22.4 vin vcp  CDPB 16 vin ibias  CSR 22.4 vin sr}
}
set miller_side 70

# Rows from the bottom edge. An nfet or resistor row has its gnd rail at the
# bottom, a pfet row its vin rail at the top. The devices of each detector
# node stand together in the right half of the first three rows.
set rows {
    nfet {MNCR MNYR MNBAL MNA MNOB MNUB MNU1 MNIV MNAR MNO1L MNO1 MNO1C MNSO
          MNSD MNUY MNSRM MNSR MNSK}
    pfet {MPIV MPOBC MPNBC MPUBC MPIU MPSU MPFD MPPY MPF MPU1C MPPYC MPO1C MPAR
          MPCL MPH4 MPAD MPH3 MPSY MPSYC MPSO MPUD MPUS MPPU MPSRB}
    nfet {MNSU MNFYC MNFY MNYD MNCL MNH1 MNU1C MNPDD MNPDS MNPD MNIU MNH2 MNCP
          MNCB}
    pfet {MPCR MPU1 MPBB MPO1 MPNB MPCB MPUB MPOB MPYR MPCP MPINC MPABA MPIN
          MPABB MPO MPREP}
    nfet {MNNB MNAB MNBA MNIO MNOC}
    resistor {RU RO RP}
}

set ports {vin gnd in pg out sense over_enable under_enable ibias iadapt}
set probes {gu go y0 fd a0 sd pdd pud ycl acl}

# Detector and cascode nets, joined by jumpers instead of spines
set local {y0 fd a0 sd pdd pud ycl acl yc yt oc ot syc fyc pyc acr ycr}

# Wide nets: track width, pin width
set wide {out {1.5 0.8} pg {1.0 0.4}}
set spine_width {vin 2.0 gnd 2.0 pg 1.5 out 3.0}
set rail_net {nfet gnd pfet vin resistor gnd}

# Place and draw the rows and their channels
plan_cell {vin gnd pg out}
draw_cell

# Place the Miller capacitor at the right edge: its bottom plate joins the
# out spine on metal3, its top plate reaches the pg spine on metal4
set cm_x [expr {$spine_right + 1.0 + $miller_side / 2.0 + 0.93}]
set cm_y [expr {$miller_side / 2.0 + 1.0}]
device CM sky130_fd_pr__cap_mim_m3_1 $cm_x $cm_y w $miller_side l $miller_side \
    wmax $miller_side lmax $miller_side
set out_x [dict get $spine_x out]
rect metal3 [expr {$out_x - 1.5}] [expr {$cm_y - $miller_side / 2.0}] \
    [expr {$cm_x - $miller_side / 2.0 - 0.8}] [expr {$cm_y + $miller_side / 2.0}]
extend out spine [expr {$cm_y - $miller_side / 2.0}]
extend out spine [expr {$cm_y + $miller_side / 2.0}]
set pg_x [dict get $spine_x pg]
set band_top [expr {$cm_y + $miller_side / 2.0 - 1.0}]
set band_bottom [expr {$band_top - 8.0}]
rect metal4 [expr {$pg_x - 0.75}] $band_bottom [expr {$cm_x - $miller_side / 2.0}] $band_top
via_box via3 [expr {$pg_x - 0.6}] [expr {$band_bottom + 0.1}] [expr {$pg_x + 0.6}] [expr {$band_top - 0.1}]
extend pg spine $band_bottom
extend pg spine $band_top

# Stack the other capacitors above CM
stack_capacitors [expr {$cm_y + $miller_side / 2.0 + 0.2}]

# Draw the spines and labels, then write the cell
draw_spines
label_nets
finish_cell

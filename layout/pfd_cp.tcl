# pfd_cp layout

# Device sizes and connections, by schematic instance name
# W and L are in um. W is the total width, drawn as nf gates of W/nf side by side, and m repeats the
# whole device. For a resistor W and L are the body's, and for the MIM capacitor they are its sides,
# with the top plate as its first net.
# The detector's gates, the reset chain and the UP/DOWN drivers are sized on the extracted wiring,
# and the UP and DOWN drivers are alike.
#  name      model         W    L  nf  m  drain       gate       source
set device_table {
  MIP1       pfet         2 0.15  1  1  refb        ref        vdd
  MIN1       nfet         1 0.15  1  1  refb        ref        vss
  MIP2       pfet         2 0.15  1  1  divb        div        vdd
  MIN2       nfet         1 0.15  1  1  divb        div        vss
  MRP3a      pfet         4 0.15  1  1  uarm_pmid   rst        vdd
  MRP3b      pfet         4 0.15  1  1  uarm        uarmb      uarm_pmid
  MRN3a      nfet         1 0.15  1  1  uarm        rst        vss
  MRN3b      nfet         1 0.15  1  1  uarm        uarmb      vss
  MRP4a      pfet         4 0.15  1  1  uarmb_pmid  refb       vdd
  MRP4b      pfet         4 0.15  1  1  uarmb       uarm       uarmb_pmid
  MRN4a      nfet         1 0.15  1  1  uarmb       refb       vss
  MRN4b      nfet         1 0.15  1  1  uarmb       uarm       vss
  MRP5a      pfet         4 0.15  1  1  uset_pmid   refb       vdd
  MRP5b      pfet         4 0.15  1  1  uset        uarmb      uset_pmid
  MRN5a      nfet         1 0.15  1  1  uset        refb       vss
  MRN5b      nfet         1 0.15  1  1  uset        uarmb      vss
  MRP6a      pfet         6 0.15  1  1  qup_pmid    rst        vdd
  MRP6b      pfet         6 0.15  1  1  qup         qupb       qup_pmid
  MRN6a      nfet         2 0.15  1  1  qup         rst        vss
  MRN6b      nfet         1 0.15  1  1  qup         qupb       vss
  MRP7a      pfet         4 0.15  1  1  qupb_pmid   uset       vdd
  MRP7b      pfet         4 0.15  1  1  qupb        qup        qupb_pmid
  MRN7a      nfet         2 0.15  1  1  qupb        uset       vss
  MRN7b      nfet         1 0.15  1  1  qupb        qup        vss
  MRP8a      pfet         4 0.15  1  1  darm_pmid   rst        vdd
  MRP8b      pfet         4 0.15  1  1  darm        darmb      darm_pmid
  MRN8a      nfet         1 0.15  1  1  darm        rst        vss
  MRN8b      nfet         1 0.15  1  1  darm        darmb      vss
  MRP9a      pfet         4 0.15  1  1  darmb_pmid  divb       vdd
  MRP9b      pfet         4 0.15  1  1  darmb       darm       darmb_pmid
  MRN9a      nfet         1 0.15  1  1  darmb       divb       vss
  MRN9b      nfet         1 0.15  1  1  darmb       darm       vss
  MRP10a     pfet         4 0.15  1  1  dset_pmid   divb       vdd
  MRP10b     pfet         4 0.15  1  1  dset        darmb      dset_pmid
  MRN10a     nfet         1 0.15  1  1  dset        divb       vss
  MRN10b     nfet         1 0.15  1  1  dset        darmb      vss
  MRP11a     pfet         6 0.15  1  1  qdn_pmid    rst        vdd
  MRP11b     pfet         6 0.15  1  1  qdn         qdnb       qdn_pmid
  MRN11a     nfet         2 0.15  1  1  qdn         rst        vss
  MRN11b     nfet         1 0.15  1  1  qdn         qdnb       vss
  MRP12a     pfet         4 0.15  1  1  qdnb_pmid   dset       vdd
  MRP12b     pfet         4 0.15  1  1  qdnb        qdn        qdnb_pmid
  MRN12a     nfet         2 0.15  1  1  qdnb        dset       vss
  MRN12b     nfet         1 0.15  1  1  qdnb        qdn        vss
  MRP13a     pfet      2.75 0.15  1  1  both_pmid1  qupb       vdd
  MRP13b     pfet      2.75 0.15  1  1  both        qdnb       both_pmid1
  MRP13c     pfet      2.75 0.15  1  1  both_pmid2  qdnb       vdd
  MRP13d     pfet      2.75 0.15  1  1  both        qupb       both_pmid2
  MRN13a     nfet         1 0.15  1  1  both        qupb       vss
  MRN13b     nfet         1 0.15  1  1  both        qdnb       vss
  MIP14      pfet         1 0.15  1  1  delay1      both       vdd
  MIN14      nfet         3 0.15  1  1  delay1      both       vss
  MIP15      pfet         4 0.15  1  1  delay2      delay1     vdd
  MIN15      nfet         1 0.15  1  1  delay2      delay1     vss
  MRP18a     pfet         2 0.15  1  1  rstb_pmid   delay2     vdd
  MRP18b     pfet         2 0.15  1  1  rstb        hold       rstb_pmid
  MRN18a     nfet         2 0.15  1  1  rstb        delay2     vss
  MRN18b     nfet       0.5 0.15  1  1  rstb        hold       vss
  MIP19      pfet         9 0.15  1  1  rst         rstb       vdd
  MIN19      nfet         3 0.15  1  1  rst         rstb       vss
  MIP20      pfet         4 0.15  1  1  upbuf_b     qup        vdd
  MIN20      nfet         2 0.15  1  1  upbuf_b     qup        vss
  MIP21      pfet        12 0.15  1  1  upbuf       upbuf_b    vdd
  MIN21      nfet         6 0.15  1  1  upbuf       upbuf_b    vss
  MIP22      pfet        12 0.15  1  1  upb         upbuf      vdd
  MIN22      nfet         6 0.15  1  1  upb         upbuf      vss
  MTUPn      nfet         4 0.15  1  1  up          vdd        upbuf
  MTUPp      pfet         8 0.15  1  1  up          vss        upbuf
  MIP23      pfet         4 0.15  1  1  dnbuf_b     qdn        vdd
  MIN23      nfet         2 0.15  1  1  dnbuf_b     qdn        vss
  MIP24      pfet        12 0.15  1  1  dnbuf       dnbuf_b    vdd
  MIN24      nfet         6 0.15  1  1  dnbuf       dnbuf_b    vss
  MIP25      pfet        12 0.15  1  1  dnb         dnbuf      vdd
  MIN25      nfet         6 0.15  1  1  dnb         dnbuf      vss
  MTDNn      nfet         4 0.15  1  1  dn          vdd        dnbuf
  MTDNp      pfet         8 0.15  1  1  dn          vss        dnbuf
  MIP26      pfet         1 0.15  1  1  holdb       hold       vdd
  MIN26      nfet       0.5 0.15  1  1  holdb       hold       vss
  MIP27      pfet         1 0.15  1  1  vselb       vsel       vdd
  MIN27      nfet       0.5 0.15  1  1  vselb       vsel       vss
  MRP28a     pfet         2 0.15  1  1  hold_hi_pmid holdb      vdd
  MRP28b     pfet         2 0.15  1  1  hold_hi     vselb      hold_hi_pmid
  MRN28a     nfet       0.5 0.15  1  1  hold_hi     holdb      vss
  MRN28b     nfet       0.5 0.15  1  1  hold_hi     vselb      vss
  MIP29      pfet         1 0.15  1  1  hold_hib    hold_hi    vdd
  MIN29      nfet       0.5 0.15  1  1  hold_hib    hold_hi    vss
  MRP30a     pfet         2 0.15  1  1  hold_lo_pmid holdb      vdd
  MRP30b     pfet         2 0.15  1  1  hold_lo     vsel       hold_lo_pmid
  MRN30a     nfet       0.5 0.15  1  1  hold_lo     holdb      vss
  MRN30b     nfet       0.5 0.15  1  1  hold_lo     vsel       vss
  MIP31      pfet         1 0.15  1  1  hold_lob    hold_lo    vdd
  MIN31      nfet       0.5 0.15  1  1  hold_lob    hold_lo    vss
  MTHIn      nfet         4 0.15  1  1  vctrl       hold_hi    vhold_hi
  MTHIp      pfet         8 0.15  1  1  vctrl       hold_hib   vhold_hi
  MTLOn      nfet         4 0.15  1  1  vctrl       hold_lo    vhold_lo
  MTLOp      pfet         8 0.15  1  1  vctrl       hold_lob   vhold_lo
  MPREFC     pfet         8  0.5  1  1  pgate       ibias_cp   pref_mid
  RPCAS      res_high_0p35 0.35   25  1  1  ibias_cp    -          pgate
  MPUPCa     pfet         8  0.5  1  1  nup         ibias_cp   pupa_mid
  MPUPCb     pfet         8  0.5  1  1  nup         ibias_cp   pupb_mid
  MPCOPYC    pfet         8  0.5  1  2  ncasc       ibias_cp   pcopy_mid
  RNCAS      res_high_0p35 0.35 12.5 1  1  ngate       -          ncasc
  MNREFC     nfet         3  0.5  1  2  ngate       ncasc      nref_mid
  MNDNCa     nfet         3  0.5  1  1  ndn         ncasc      ndna_mid
  MNDNCb     nfet         3  0.5  1  1  ndn         ncasc      ndnb_mid
  MTSUPn     nfet_lvt   0.5 0.15  1  1  vctrl       up         nup
  MTSUPp     pfet         1 0.15  1  1  vctrl       upb        nup
  MTSUPDn    nfet_lvt   0.5 0.15  1  1  vdummy      upb        nup
  MTSUPDp    pfet         1 0.15  1  1  vdummy      up         nup
  MTSDNn     nfet_lvt   0.5 0.15  1  1  vctrl       dn         ndn
  MTSDNp     pfet         1 0.15  1  1  vctrl       dnb        ndn
  MTSDNDn    nfet_lvt   0.5 0.15  1  1  vdummy      dnb        ndn
  MTSDNDp    pfet         1 0.15  1  1  vdummy      dn         ndn
  MAIN       nfet_lvt     8    2  1  1  amp_mirror  vctrl      tail
  MAOUT      nfet_lvt     8    2  1  1  vdummy      vdummy     tail
  MALD       pfet_lvt     8    2  1  1  amp_mirror  amp_mirror vdd
  MALO       pfet_lvt     8    2  1  1  vdummy      amp_mirror vdd
  CDUMMY     mim         22   22  1  1  vdummy      -          vss
}

# Mirror stacks, one entry each
# A stack is a chain of devices named PREFIX0, PREFIX1, ... from its first net to its last, joined
# by INNER_1, INNER_2, ... PMOS stacks are numbered up from vdd and NMOS stacks down to vss, as in
# the schematic. The W 48 PMOS units are drawn as two gates of 24 to keep the row 24 um high.
#  prefix    model   W    L  nf  m  count  gate   first     last       inner
set stack_table {
  MPREF      pfet   48  0.3   2  1  10     pgate  vdd       pref_mid   pref
  MPUPA      pfet   48  0.3   2  1  10     pgate  vdd       pupa_mid   pupa
  MPUPB      pfet   48  0.3   2  1  10     pgate  vdd       pupb_mid   pupb
  MPCOPY     pfet   48  0.3   2  2  10     pgate  vdd       pcopy_mid  pcopy
  MNREF      nfet   12  0.6   1  2  10     ngate  nref_mid  vss        nref
  MNDNA      nfet   12  0.6   1  1  10     ngate  ndna_mid  vss        ndna
  MNDNB      nfet   12  0.6   1  1  10     ngate  ndnb_mid  vss        ndnb
  MNTAILA    nfet   12  0.6   1  1  10     ngate  tail      vss        ntaila
  MNTAILB    nfet   12  0.6   1  1  10     ngate  tail      vss        ntailb
}

# Mirror arrays, placed common-centroid
# Units are dealt in blocks of A B C .. C B A, so that every stack has the centroid of the array,
# with dummies at both ends.
set pmirror_stacks {MPREF MPUPA MPUPB MPCOPY}
set nmirror_stacks {MNREF MNDNA MNDNB MNTAILA MNTAILB}
set dummies_per_end 2

# Rows from bottom to top
# The switch drivers lead the logic rows, under the pump's switches. The two latches' output
# stages follow them, then the reset chain, then the arm and set stages of both latches,
# interleaved so that uset and dset are wired alike. The NMOS reset devices of the arm stages
# sit before the chain, so that each chain net has its NMOS and PMOS pins one above the other.
# "rest" takes every transistor of the row's type not placed elsewhere.
set rows {
  nmirror  n  {cc nmirror_stacks}
  pmirror  p  {cc pmirror_stacks}
  npump    n  {MTSUPn MTSUPDn MTSDNDn MTSDNn MNDNCa MNDNCb MAOUT MAIN MTHIn MTLOn MNREFC RPCAS RNCAS}
  ppump    p  {MTSUPp MTSUPDp MTSDNDp MTSDNp MPUPCa MPUPCb MALO MALD MTHIp MTLOp MPREFC MPCOPYC}
  nlogic   n  {
    MTUPn MIN22 MIN21 MIN20 MTDNn MIN25 MIN24 MIN23
    MRN7b MRN6b MRN6a MRN11a MRN11b MRN12b MRN7a MRN12a MRN3a MRN8a
    MRN13a MRN13b MIN14 MIN15 MRN18a MRN18b MIN19
    MRN3b MRN8b MRN4b MRN9b MRN5b MRN10b MRN4a MRN9a MRN5a MRN10a MIN1 MIN2
    rest
  }
  plogic   p  {
    MTUPp MIP22 MIP21 MIP20 MTDNp MIP25 MIP24 MIP23
    MRP7b MRP7a MRP6b MRP6a MRP11a MRP11b MRP12a MRP12b
    MRP13a MRP13b MRP13c MRP13d MIP14 MIP15 MRP18a MRP18b MIP19
    MRP3a MRP3b MRP8a MRP8b MRP4a MRP4b MRP9a MRP9b MRP5b MRP5a MRP10b MRP10a MIP1 MIP2
    rest
  }
}

set ports {vdd vss ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb}
set cell pfd_cp
set out_dir build/layout

# Drawing rules in um
set pin_pitch 0.5
set track_pitch 0.5
set track_width 0.26
set spine_pitch 1.0
set spine_width 0.4
set row_gap 1.5

proc um {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
  box [um $x0] [um $y0] [um $x1] [um $y1]
  paint $layer
}

proc ceil_grid {v step} { return [expr {ceil($v / $step - 1e-9) * $step}] }

# Read the tables
set instances {}
foreach {name model w l nf m drain gate source} $device_table {
  dict set dev $name [dict create model $model w $w l $l nf $nf m $m d $drain g $gate s $source]
  lappend instances $name
}

# Expand each stack into its devices
foreach {prefix model w l nf m count gate first last inner} $stack_table {
  set nets [list $first]
  for {set i 1} {$i < $count} {incr i} { lappend nets ${inner}_$i }
  lappend nets $last
  for {set i 0} {$i < $count} {incr i} {
    set near [lindex $nets $i]
    set far [lindex $nets [expr {$i + 1}]]
    if {[string match p* $model]} {
      set drain $far
      set source $near
    } else {
      set drain $near
      set source $far
    }
    dict set dev $prefix$i [dict create model $model w $w l $l nf $nf m $m d $drain g $gate s $source]
    lappend instances $prefix$i
  }
}

proc kind {model} {
  switch -glob $model {
    nfet* { return n }
    pfet* { return p }
    res*  { return r }
    mim   { return c }
  }
}

proc kit_name {model} {
  return [dict get {
    nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8
    nfet_lvt sky130_fd_pr__nfet_01v8_lvt pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    res_high_0p35 sky130_fd_pr__res_high_po_0p35 mim sky130_fd_pr__cap_mim_m3_1
  } $model]
}

# Expand one instance into drawn units, one gate each
proc units_of {name} {
  global dev
  set d [dict get $dev $name]
  set result {}
  set nf [dict get $d nf]
  set m [dict get $d m]
  if {[kind [dict get $d model]] ni {n p}} { set nf 1 }
  for {set i 0} {$i < $m * $nf} {incr i} {
    set u [dict merge $d [dict create name ${name}_$i]]
    if {$nf > 1} { dict set u w [expr {[dict get $d w] / double($nf)}] }
    lappend result $u
  }
  return $result
}

proc dummy_unit {name like net} {
  global dev
  set d [dict get $dev $like]
  set w [expr {[dict get $d w] / double([dict get $d nf])}]
  return [dict merge $d [dict create name $name w $w nf 1 m 1 d $net g $net s $net]]
}

# Deal the stacks' units in mirrored blocks
proc common_centroid {stacks rail} {
  global dev instances dummies_per_end
  set chains {}
  foreach prefix $stacks {
    set chain [lsort -dictionary [lsearch -all -inline -regexp $instances "^${prefix}\[0-9\]+\$"]]
    lappend chains $chain
  }
  set depth [llength [lindex $chains 0]]
  set order {}
  for {set k 0} {$k < $depth} {incr k 2} {
    foreach chain $chains { lappend order [lindex $chain $k] }
    if {$k + 1 < $depth} {
      foreach chain [lreverse $chains] { lappend order [lindex $chain [expr {$k + 1}]] }
    }
  }
  set like [lindex $chains 0 0]
  set result {}
  for {set i 0} {$i < $dummies_per_end} {incr i} {
    lappend result [dummy_unit dummy_${rail}_l$i $like $rail]
  }
  foreach name $order { lappend result {*}[units_of $name] }
  for {set i 0} {$i < $dummies_per_end} {incr i} {
    lappend result [dummy_unit dummy_${rail}_r$i $like $rail]
  }
  return $result
}

# Geometry of one unit relative to its gate centre and diffusion bottom
# The offsets follow the kit generator's nf = 1 device with its gate contact on top and no guard ring.
proc unit_shape {u} {
  global pin_pitch
  set k [kind [dict get $u model]]
  set w [dict get $u w]
  set l [dict get $u l]
  if {$k eq "r"} {
    return [dict create half [expr {$l / 2.0 + 4.6}] pin [expr {$l / 2.0 + 1.95}] top 1.2]
  }
  set strip [expr {$l / 2.0 + 0.145}]
  set pad_half [expr {max(0.145, $l / 2.0 - 0.02)}]
  set pin [ceil_grid [expr {max($pin_pitch, $strip, $pad_half + 0.21)}] 0.05]
  set diff_half [expr {$l / 2.0 + 0.29}]
  set pad_low [expr {$w + ($k eq "n" ? 0.16 : 0.205)}]
  return [dict create strip $strip pad_half $pad_half pin $pin half $diff_half \
              pad_low $pad_low top [expr {$pad_low + 0.23}]]
}

# Place units along x; returns a list of {unit centre_x}
proc pack_row {units x0} {
  global pin_pitch
  set placed {}
  set x $x0
  set previous {}
  foreach u $units {
    set shape [unit_shape $u]
    if {$previous eq ""} {
      set x [expr {$x0 + [dict get $shape pin]}]
    } else {
      set step_pins [expr {[dict get $previous pin] + $pin_pitch + [dict get $shape pin]}]
      set step_body [expr {[dict get $previous half] + 0.6 + [dict get $shape half]}]
      set x [ceil_grid [expr {$x + max($step_pins, $step_body)}] 0.05]
    }
    lappend placed [list $u $x]
    set previous $shape
  }
  return $placed
}

# Collect the rows' units
set listed {}
set later {}
foreach {row_name type members} $rows {
  foreach name $members { dict set later $name 1 }
}
foreach {row_name type members} $rows {
  if {[lindex $members 0] eq "cc"} {
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set stacks [set [lindex $members 1]]
    set units [common_centroid $stacks $rail]
    set drawn {}
    foreach u $units { lappend drawn [regsub {_[0-9]+$} [dict get $u name] {}] }
    lappend listed {*}[lsort -unique $drawn]
  } else {
    set units {}
    foreach name [lsearch -all -inline -not -exact $members rest] {
      lappend units {*}[units_of $name]
      lappend listed $name
    }
    if {"rest" in $members} {
      foreach name $instances {
        if {$name in $listed || [dict exists $later $name]} continue
        if {[kind [dict get $dev $name model]] ne $type} continue
        lappend units {*}[units_of $name]
        lappend listed $name
      }
    }
  }
  dict set row_units $row_name $units
}

# Check that every instance is drawn once
foreach name $instances {
  if {[kind [dict get $dev $name model]] eq "c"} continue
  if {[llength [lsearch -all -exact $listed $name]] != 1} {
    error "instance $name is placed [llength [lsearch -all -exact $listed $name]] times"
  }
}

# Place the rows in x
set x_start 2.0
set x_end 0
foreach {row_name type members} $rows {
  set placed [pack_row [dict get $row_units $row_name] $x_start]
  dict set row_placed $row_name $placed
  lassign [lindex $placed end] u x
  set x_end [expr {max($x_end, $x + [dict get [unit_shape $u] pin] + 1.0)}]
}
set tap_x [expr {$x_start - $pin_pitch}]

# Report how far each stack's centroid lies from its array's centre
foreach {row_name type members} $rows {
  if {[lindex $members 0] ne "cc"} continue
  set placed [dict get $row_placed $row_name]
  set centre [expr {([lindex $placed 0 1] + [lindex $placed end 1]) / 2.0}]
  set worst 0.0
  foreach prefix [set [lindex $members 1]] {
    set xs {}
    foreach item $placed {
      if {[regexp "^${prefix}\[0-9\]+_" [dict get [lindex $item 0] name]]} { lappend xs [lindex $item 1] }
    }
    set offset [expr {([tcl::mathop::+ {*}$xs] / [llength $xs]) - $centre}]
    if {abs($offset) > abs($worst)} { set worst $offset }
  }
  puts [format "pfd_cp: %s stacks centred within %.3f um" $row_name [expr {abs($worst)}]]
}

# List each row's pins as {net x}
proc unit_pins {u x} {
  set shape [unit_shape $u]
  set pin [dict get $shape pin]
  if {[kind [dict get $u model]] eq "r"} {
    return [list [list [dict get $u d] [expr {$x - $pin}]] [list [dict get $u s] [expr {$x + $pin}]]]
  }
  return [list [list [dict get $u s] [expr {$x - $pin}]] [list [dict get $u g] $x] \
              [list [dict get $u d] [expr {$x + $pin}]]]
}

foreach {row_name type members} $rows {
  set rail [expr {$type eq "n" ? "vss" : "vdd"}]
  set pins [list [list $rail $tap_x]]
  foreach item [dict get $row_placed $row_name] {
    lassign $item u x
    lappend pins {*}[unit_pins $u $x]
  }
  dict set row_pins $row_name $pins
  foreach p $pins { dict lappend net_rows [lindex $p 0] $row_name }
}

# Give a spine to every net that spans rows, and to the MIM's nets
set mim_nets {}
foreach name $instances {
  if {[kind [dict get $dev $name model]] eq "c"} {
    lappend mim_nets [dict get $dev $name d] [dict get $dev $name s]
  }
}
set spine_nets {}
foreach {net where} $net_rows {
  if {[llength [lsort -unique $where]] > 1 || $net in $mim_nets} { lappend spine_nets $net }
}

# Put each spine at the median of its net's pins, one pitch from the next
# The vss spine goes last, beside the MIM capacitor, so that the bottom plate reaches it on metal3.
set wanted {}
foreach net $spine_nets {
  if {$net eq "vss"} continue
  set xs {}
  foreach {row_name type members} $rows {
    foreach p [dict get $row_pins $row_name] {
      if {[lindex $p 0] eq $net} { lappend xs [lindex $p 1] }
    }
  }
  set xs [lsort -real $xs]
  lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
}
set next -1e9
foreach item [lsort -real -index 1 $wanted] {
  lassign $item net x
  set x [expr {max($x, $next)}]
  dict set spine_x $net $x
  set next [expr {$x + $spine_pitch}]
}
dict set spine_x vss [expr {max($next, $x_end + 1.0)}]

# Assign tracks in each row's channel, left edge first
# In the logic rows the shortest spans go first and take the tracks nearest the row. A stage's
# gate and drain stubs then run side by side for the least length, which keeps the Miller
# coupling of the reset delay small. Elsewhere left edge first keeps the channels narrow.
set short_first_rows {nlogic plogic}
foreach {row_name type members} $rows {
  set spans {}
  foreach p [dict get $row_pins $row_name] {
    lassign $p net x
    if {[dict exists $spans $net]} {
      lassign [dict get $spans $net] lo hi
      dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
      dict set spans $net [list $x $x]
    }
  }
  foreach net [dict keys $spans] {
    if {[dict exists $spine_x $net]} {
      lassign [dict get $spans $net] lo hi
      set xs [dict get $spine_x $net]
      dict set spans $net [list [expr {min($lo, $xs)}] [expr {max($hi, $xs)}]]
    }
  }
  set order [lsort -real -index 1 [lmap net [dict keys $spans] {
    lassign [dict get $spans $net] lo hi
    list $net $lo [expr {$hi - $lo}]
  }]]
  if {$row_name in $short_first_rows} { set order [lsort -real -index 2 $order] }
  set used {}
  set tracks {}
  foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] lo hi
    set chosen -1
    for {set t 0} {$t < [llength $used]} {incr t} {
      set free 1
      foreach {a b} [lindex $used $t] {
        if {!($b + 0.8 < $lo || $hi + 0.8 < $a)} { set free 0; break }
      }
      if {$free} { set chosen $t; break }
    }
    if {$chosen < 0} {
      set chosen [llength $used]
      lappend used [list $lo $hi]
    } else {
      lset used $chosen [concat [lindex $used $chosen] [list $lo $hi]]
    }
    dict set tracks $net [list $chosen $lo $hi]
  }
  dict set row_tracks $row_name $tracks
  dict set row_track_count $row_name [llength $used]
}

# Open a fresh cell
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
load $cell
box 0 0 0 0

# Draw one transistor unit and its pin jogs; returns the pin stubs' start heights
proc draw_mos {u x y} {
  set k [kind [dict get $u model]]
  set w [dict get $u w]
  set l [dict get $u l]
  set shape [unit_shape $u]
  set bottom [expr {$k eq "n" ? 0.13 : 0.31}]
  set bbox_half [expr {$k eq "n" ? $l / 2.0 + 0.29 : $l / 2.0 + 0.47}]
  box [um [expr {$x - $bbox_half}]] [um [expr {$y - $bottom}]] [um [expr {$x - $bbox_half}]] [um [expr {$y - $bottom}]]
  magic::gencell sky130::[kit_name [dict get $u model]] [dict get $u name] \
      w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
  set strip [dict get $shape strip]
  set pin [dict get $shape pin]
  set top [expr {$y + $w}]
  rect metal1 [expr {$x - $pin - 0.07}] [expr {$top - 0.2}] [expr {$x - $strip}] $top
  rect metal1 [expr {$x + $strip}] [expr {$top - 0.2}] [expr {$x + $pin + 0.07}] $top
  return [list [expr {$top - 0.2}] [expr {$y + [dict get $shape pad_low]}] [expr {$top - 0.2}]]
}

# Draw the resistor lying along x, its ends as pins
proc draw_resistor {u x y} {
  set l [dict get $u l]
  box 0 0 0 0
  magic::gencell sky130::[kit_name [dict get $u model]] [dict get $u name] \
      w [dict get $u w] l $l guard 0
  select cell [dict get $u name]
  clockwise 90
  set bb [select bbox]
  set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]
  set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]
  move e [expr {round($x * 200) - $cx}]i
  move n [expr {round(($y + 0.6) * 200) - $cy}]i
  select clear
  set pin [dict get [unit_shape $u] pin]
  set yc [expr {$y + 0.6}]
  return [list [expr {$yc - 0.125}] [expr {$yc - 0.125}]]
}

# Draw a tap strip with its contact row
proc tap_strip {type x0 x1 y0} {
  if {$type eq "n"} {
    set diff psubdiff
    set cont psubdiffcont
  } else {
    set diff nsubdiff
    set cont nsubdiffcont
  }
  rect $diff $x0 $y0 $x1 [expr {$y0 + 0.5}]
  rect $cont [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y0 + 0.335}]
  rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.165}] [expr {$x1 - 0.12}] [expr {$y0 + 0.335}]
}

# Draw the rows, their taps and their channels
set y 2.0
set all_tracks {}
foreach {row_name type members} $rows {
  set placed [dict get $row_placed $row_name]
  set tops {}
  foreach item $placed {
    lassign $item u x
    lappend tops [expr {$y + [dict get [unit_shape $u] top]}]
  }
  set row_top [tcl::mathfunc::max {*}$tops]
  set strip_low [expr {$y - 0.95}]
  set strip_high [expr {$row_top + 0.45}]
  set channel [expr {$strip_high + 0.5 + 0.8}]
  set tracks [dict get $row_tracks $row_name]

  # place the devices and collect their stubs
  set stubs {}
  set rail [expr {$type eq "n" ? "vss" : "vdd"}]
  lappend stubs [list $rail $tap_x [expr {$strip_low + 0.1}]]
  foreach item $placed {
    lassign $item u x
    if {[kind [dict get $u model]] eq "r"} {
      set starts [draw_resistor $u $x $y]
    } else {
      set starts [draw_mos $u $x $y]
    }
    foreach p [unit_pins $u $x] start $starts {
      lappend stubs [list [lindex $p 0] [lindex $p 1] $start]
    }
  }

  # tie the wells and the substrate
  set x0 [expr {$tap_x - 0.4}]
  set x1 [expr {$x_end - 0.5}]
  tap_strip $type $x0 $x1 $strip_low
  tap_strip $type $x0 $x1 $strip_high
  foreach ys [list $strip_low $strip_high] {
    rect viali [expr {$tap_x - 0.085}] [expr {$ys + 0.165}] [expr {$tap_x + 0.085}] [expr {$ys + 0.335}]
  }
  rect metal1 [expr {$tap_x - 0.15}] [expr {$strip_low + 0.1}] [expr {$tap_x + 0.15}] [expr {$channel - 0.3}]
  if {$type eq "p"} {
    rect nwell [expr {$x0 - 0.4}] [expr {$strip_low - 0.4}] [expr {$x1 + 0.4}] [expr {$strip_high + 0.9}]
  }

  # stubs up to the tracks
  foreach s $stubs {
    lassign $s net x start
    set track_y [expr {$channel + [lindex [dict get $tracks $net] 0] * $track_pitch}]
    rect metal1 [expr {$x - 0.07}] $start [expr {$x + 0.07}] $track_y
    rect metal1 [expr {$x - 0.13}] [expr {$track_y - 0.16}] [expr {$x + 0.13}] [expr {$track_y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$track_y - 0.13}] [expr {$x + 0.13}] [expr {$track_y + 0.13}]
  }

  # tracks
  foreach net [dict keys $tracks] {
    lassign [dict get $tracks $net] t lo hi
    set track_y [expr {$channel + $t * $track_pitch}]
    rect metal2 [expr {$lo - 0.2}] [expr {$track_y - $track_width / 2}] [expr {$hi + 0.2}] [expr {$track_y + $track_width / 2}]
    lappend all_tracks [list $net $track_y $lo $hi]
  }
  set y [expr {$channel + [dict get $row_track_count $row_name] * $track_pitch + $row_gap + 0.95}]
}
set y_top [expr {$y - $row_gap - 0.95}]

# MIM capacitor right of the spines
set spine_ends {}
set mim_x [expr {[dict get $spine_x vss] + 1.5}]
foreach name $instances {
  set d [dict get $dev $name]
  if {[kind [dict get $d model]] ne "c"} continue
  box [um $mim_x] [um 1.0] [um $mim_x] [um 1.0]
  magic::gencell sky130::[kit_name mim] $name w [dict get $d w] l [dict get $d l]
  select cell $name
  set bb [select bbox]
  select clear
  set mim_x1 [expr {[lindex $bb 2] / 200.0}]
  set mim_top [expr {[lindex $bb 3] / 200.0}]
  set plate_y [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]

  # bottom plate to its spine on metal3, top plate to its spine on metal4
  set bottom_net [dict get $d s]
  set top_net [dict get $d d]
  set xb [dict get $spine_x $bottom_net]
  rect metal3 [expr {$xb - 0.2}] [expr {$plate_y - 6.0}] [expr {$mim_x + 0.1}] [expr {$plate_y - 4.0}]
  lappend spine_ends $bottom_net [expr {$plate_y - 5.0}]
  set xt [dict get $spine_x $top_net]
  rect metal4 [expr {$xt - 0.3}] [expr {$plate_y + 4.0}] [expr {$mim_x + 2.0}] [expr {$plate_y + 6.0}]
  rect via3 [expr {$xt - 0.16}] [expr {$plate_y + 4.84}] [expr {$xt + 0.16}] [expr {$plate_y + 5.16}]
  lappend spine_ends $top_net [expr {$plate_y + 5.0}]
}

# Spines join each net's tracks
foreach net $spine_nets {
  set xs [dict get $spine_x $net]
  set ys {}
  foreach t $all_tracks {
    lassign $t n ty lo hi
    if {$n ne $net} continue
    lappend ys $ty
    rect metal2 [expr {$xs - 0.2}] [expr {$ty - 0.14}] [expr {$xs + 0.2}] [expr {$ty + 0.14}]
    rect via2 [expr {$xs - 0.14}] [expr {$ty - 0.14}] [expr {$xs + 0.14}] [expr {$ty + 0.14}]
  }
  foreach {n ty} $spine_ends {
    if {$n eq $net} { lappend ys $ty }
  }
  rect metal3 [expr {$xs - $spine_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
      [expr {$xs + $spine_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# Label every net on its spine or track, and make the ports
set labelled {}
foreach t $all_tracks {
  lassign $t net ty lo hi
  if {[dict exists $labelled $net]} continue
  dict set labelled $net 1
  if {[dict exists $spine_x $net]} {
    set lx [dict get $spine_x $net]
    set ty [expr {$ty + 0.25}]
    set layer metal3
  } else {
    set lx [expr {($lo + $hi) / 2.0}]
    set layer metal2
  }
  box [um $lx] [um $ty] [um $lx] [um $ty]
  label $net c $layer
  set index [lsearch -exact $ports $net]
  if {$index >= 0} { port make [expr {$index + 1}] }
}
foreach net $ports {
  if {![dict exists $labelled $net]} { error "port $net has no wire" }
}

# Save, write GDS and check
select top cell
set bb [select bbox]
set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
set height [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
puts "pfd_cp: [llength $instances] instances, $width x $height um"
writeall force
gds write $cell.gds
drc check
drc catchup
set errors [drc listall why]
set count 0
foreach {why boxes} $errors { incr count [llength $boxes] }
puts "pfd_cp: $count magic drc errors"
foreach {why boxes} $errors { puts "  [llength $boxes] $why, first at [lindex $boxes 0]" }
quit -noprompt

# Types out xschem/ashen_tuner_keep.sch and .sym. Run from the repository root:
#   tclsh xschem/ashen_tuner_keep.tcl

set here [file dirname [file normalize [info script]]]
set items {}
set count 0
set labels 0

# DEVICE AND GATE WRITERS
proc emit {line} {
  global items
  lappend items $line
}

proc note {x y text {size 0.2}} {
  emit "T {$text} $x $y 0 0 $size $size {}"
}

proc label {x y net {flip 0}} {
  global labels
  incr labels
  emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$labels lab=$net}"
}

# One transistor at (x, y) with a label on every pin. NMOS bodies go to VSS and
# PMOS bodies to VDD.
proc fet {kind x y gate drain source width {nf 1} {length 0.15}} {
  global count
  incr count
  switch $kind {
    n  {set model nfet_01v8;     set body VSS; set top $drain;  set bottom $source}
    p  {set model pfet_01v8_hvt; set body VDD; set top $source; set bottom $drain}
  }
  emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=M$count L=$length W=$width nf=$nf mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0
model=$model spiceprefix=X}"
  label [expr {$x - 20}] $y $gate
  label [expr {$x + 20}] [expr {$y - 30}] $top 1
  label [expr {$x + 20}] $y $body 1
  label [expr {$x + 20}] [expr {$y + 30}] $bottom 1
}

# Gates are drawn left to right from (x, y), PMOS above NMOS. Each returns the x
# where the next one may start.
set step 160
set below 120

proc inv {x y in out wp wn {nfp 1} {nfn 1}} {
  global below step
  fet p $x $y $in $out VDD $wp $nfp
  fet n $x [expr {$y + $below}] $in $out VSS $wn $nfn
  return [expr {$x + $step}]
}

# The first input is on the NMOS next to the output.
proc nand2 {x y a b out wp wn {mid ""}} {
  global below step
  if {$mid eq ""} {set mid ${out}_s}
  fet p $x $y $a $out VDD $wp
  fet p [expr {$x + $step}] $y $b $out VDD $wp
  fet n $x [expr {$y + $below}] $a $out $mid $wn
  fet n [expr {$x + $step}] [expr {$y + $below}] $b $mid VSS $wn
  return [expr {$x + 2*$step}]
}

proc nand3 {x y a b c out wp wn} {
  global below step
  fet p $x $y $a $out VDD $wp
  fet p [expr {$x + $step}] $y $b $out VDD $wp
  fet p [expr {$x + 2*$step}] $y $c $out VDD $wp
  fet n $x [expr {$y + $below}] $a $out ${out}_s1 $wn
  fet n [expr {$x + $step}] [expr {$y + $below}] $b ${out}_s1 ${out}_s2 $wn
  fet n [expr {$x + 2*$step}] [expr {$y + $below}] $c ${out}_s2 VSS $wn
  return [expr {$x + 3*$step}]
}

# Inputs are listed from the output side of the NMOS stack down to VSS.
proc nand {x y inputs out wp wn} {
  global below step
  set upper $out
  set index 0
  foreach input $inputs {
    incr index
    set lower [expr {$index == [llength $inputs] ? "VSS" : "${out}_s$index"}]
    fet p $x $y $input $out VDD $wp
    fet n $x [expr {$y + $below}] $input $upper $lower $wn
    set upper $lower
    set x [expr {$x + $step}]
  }
  return $x
}

# Inputs are listed from VDD down the PMOS stack to the output.
proc nor {x y inputs out wp wn} {
  global below step
  set upper VDD
  set index 0
  foreach input $inputs {
    incr index
    set lower [expr {$index == [llength $inputs] ? $out : "${out}_s$index"}]
    fet p $x $y $input $lower $upper $wp
    fet n $x [expr {$y + $below}] $input $out VSS $wn
    set upper $lower
    set x [expr {$x + $step}]
  }
  return $x
}

proc nor2 {x y a b out wp wn} {
  global below step
  fet p $x $y $a ${out}_s VDD $wp
  fet p [expr {$x + $step}] $y $b $out ${out}_s $wp
  fet n $x [expr {$y + $below}] $a $out VSS $wn
  fet n [expr {$x + $step}] [expr {$y + $below}] $b $out VSS $wn
  return [expr {$x + 2*$step}]
}

# Three select pairs (data, select), mutually exclusive. The select NMOS sits at
# VSS and its PMOS in parallel with the data's, so a floating data input with its
# select low draws no current.
proc aoi222 {x y pairs out wp wn} {
  global below step
  set upper VDD
  set index 0
  foreach {data select} $pairs {
    incr index
    set lower [expr {$index == 3 ? $out : "${out}_p$index"}]
    fet p $x $y $data $lower $upper $wp
    fet p [expr {$x + $step}] $y $select $lower $upper $wp
    fet n $x [expr {$y + $below}] $data $out ${out}_n$index $wn
    fet n [expr {$x + $step}] [expr {$y + $below}] $select ${out}_n$index VSS $wn
    set upper $lower
    set x [expr {$x + 2*$step}]
  }
  return $x
}

# Static latch with asynchronous clear. The pass gate loads x while enable is
# high, and the clocked inverter closes the loop otherwise. With RSTN low, y is
# forced high and the loop drives x low.
proc latch {x y data enable enableb store out wp wn {clear RSTN}} {
  global below step
  fet n $x [expr {$y + $below}] $enable $data ${store}_x 0.42
  fet p $x $y $enableb $data ${store}_x 0.42
  set x [nand2 [expr {$x + $step}] $y ${store}_x $clear ${store}_y 0.42 0.42]
  fet p $x $y ${store}_y ${store}_f VDD 0.42
  fet p [expr {$x + $step}] $y $enable ${store}_x ${store}_f 0.42
  fet n $x [expr {$y + $below}] $enableb ${store}_x ${store}_g 0.42
  fet n [expr {$x + $step}] [expr {$y + $below}] ${store}_y ${store}_g VSS 0.42
  set x [expr {$x + 2*$step}]
  if {$out ne ""} {
    set x [inv $x $y ${store}_y $out $wp $wn]
  }
  return $x
}

proc row {y title sizes} {
  note -800 [expr {$y - 40}] $title 0.3
  note -800 [expr {$y + 10}] $sizes
}

# PINS
set ports {
  VDD inout VSS inout VDDL out PD in AUTO in RSTN in TCLK in TCLKL out
  D0 in D1 in D2 in D3 in LC0 in LC1 in LC2 in LC3 in
  LBUSY in LSTORE in LWRITE in LFAIL in A0 out A1 out A2 out A3 out
  SRCH out SRCHB out DONE out FAIL out PDL out TUNE in REQ out
}
set index 0
foreach {name direction} $ports {
  incr index
  set symbol [dict get {in ipin out opin inout iopin} $direction]
  emit "C {devices/$symbol.sym} -1200 [expr {-600 + 30*$index}] 0 0 {name=p$index lab=$name}"
}

note -800 -700 {Typed out by ashen_tuner_keep.tcl beside this file: edit the script and run it again.
Every PMOS is pfet_01v8_hvt, because at ff_hot and 1.98 V a pfet_01v8 of L = 0.15 leaks
57 nA/um against 0.1 nA/um for the hvt device. Every gate is static CMOS on VDD.} 0.3

# HEADER AND POWER-DOWN
set y -300
row $y "HEADER AND POWER-DOWN" {Header 200/0.25 hvt: 45 mV at 1.1 mA and ss_cold. The logic averages about 0.1 mA
(60 flip-flops at about 40 fJ a clock each at 32 MHz, the clock tree, 300 gates and
a 50 MHz counter), with peaks near 3 mA at a clock edge that its decap cells carry.
L = 0.25 keeps the off current near the junction floor, about 0.5 nA at ff_hot.
pdh turns the header off fast and on slowly through a 0.42/4 NMOS. With 20 pF on VDDL
at tt the inrush is 3.7 mA against 14 mA for a 2/0.15 NMOS, and VDDL is up in 30 ns.}
set x 0
set x [inv $x $y PD pdb 2 1]
fet p $x $y pdb pdh VDD 4 2
fet n $x [expr {$y + $below}] pdb pdh VSS 0.42 1 4
note [expr {$x + 40}] [expr {$y + 180}] {soft start, 0.42/4}
set x [expr {$x + $step}]
fet p $x $y pdh VDDL VDD 200 20 0.25
note [expr {$x + 40}] [expr {$y - 60}] {header}
set x [expr {$x + 2*$step}]

# PDL holds the logic in reset until VDDL is up, because its flip-flops wake in a
# random state after PD falls. The long NMOS puts the trip near 1.2 V, and pdb on the
# NMOS at VSS keeps a half-charged VDDL from drawing current in power-down.
fet p $x $y VDDL PDL VDD 0.42
fet p [expr {$x + $step}] $y pdb PDL VDD 0.42
fet n $x [expr {$y + $below}] VDDL PDL pdl_s 0.42 1 2
fet n [expr {$x + $step}] [expr {$y + $below}] pdb pdl_s VSS 0.42
note [expr {$x + 40}] [expr {$y + 180}] {VDDL good, NMOS 0.42/2}
set x [expr {$x + 2*$step}]
set x [inv $x $y PDL vok 1 0.5]
set x [nand3 $x $y AUTO vok RSTN actb 1 1]
set x [inv $x $y actb act 2 1]
note [expr {$x - 5*$step}] [expr {$y + 180}] {act = AUTO & ~PD & RSTN & VDDL good releases the isolation and the store enables}

# CLOCK BLOCK
set y 0
row $y "CLOCK BLOCK" {TCLK meets nothing before this NAND3. With pdb low its NMOS stack
is cut at the top, so the toggling pin only moves gate charge.
TCLKL driver 2/1 for 20 fF of clock input.}
set x 0
set x [nor $x $y {REQ SRCH} ckoffb 1 0.42]
set x [inv $x $y ckoffb ckon 1 0.5]
set x [nand $x $y {pdb AUTO ckon TCLK} tclkb 1 1]
set x [inv $x $y tclkb TCLKL 2 1]
note [expr {$x - 2*$step}] [expr {$y + 180}] {TCLKL runs only from a request to the end of the search}

# TUNE REQUEST
set y 300
row $y "TUNE REQUEST" {A flip-flop clocked by TUNE, cleared while a search runs or the mode is off. It sits
on VDD, so an edge while VDDL is still coming up is kept, TUNE held high starts one
search, and DONE falls at the edge. The logic starts on the level.}
set x 0
set x [inv $x $y TUNE tuneb 1 0.5]
set x [nand $x $y {AUTO pdb RSTN} reqoffb 1 1]
set x [nor $x $y {reqoffb SRCH} reqkeep 1 0.42]
set x [latch $x $y VDD tuneb TUNE reqm reqmaster 1 0.5 reqkeep]
set x [latch $x $y reqmaster TUNE tuneb reqs REQ 1 0.5 reqkeep]

# ISOLATION
set y 600
row $y "ISOLATION" {Each input from the VDDL domain meets one NAND2 with act. While act is low
the NMOS at VSS is off and the act PMOS holds the output high, so a floating
or mid-rail input draws no current and is read as 0.}
set x 0
foreach input {LBUSY LSTORE LWRITE LFAIL LC0 LC1 LC2 LC3} {
  set name [string tolower $input]n
  if {$input eq "LBUSY"} {
    set x [nand2 $x $y $input act $name 2 1.5]
  } else {
    set x [nand2 $x $y $input act $name 1 0.84]
  }
}

# SEARCH ENABLES AND STORE STROBES
set y 900
row $y "SEARCH ENABLES AND STORE STROBES" {SRCH and SRCHB drivers 4/2 for 100 fF each.
sen opens the DONE and FAIL latches, wen the code latches. PD and AUTO close them
within two gates, before an abort reaches the data through the logic's reset.}
set x 0
set x [inv $x $y lbusyn SRCH 4 2 2 1]
set x [inv $x $y lbusyn srchd 1 0.5]
set x [inv $x $y srchd SRCHB 4 2 2 1]
set x [nor $x $y {PD autob lstoren} sen 1 0.5]
set x [nor $x $y {PD autob lstoren lwriten} wen 2 0.5]
set x [inv $x $y wen wenb 1 0.5]
set x [inv $x $y lfailn fail_d 1 0.5]
foreach bit {0 1 2 3} {
  set x [inv $x $y lc${bit}n lc$bit 1 0.5]
}

# LATCHES
set y 1200
row $y "LATCHES" {Minimum pass gates and loop devices: the loop is open while the pass gate
is on, so nothing has to be overdriven. RSTN clears all six at once.}
set x 0
foreach bit {0 1 2 3} {
  set x [latch $x $y lc$bit wen wenb code$bit k$bit 1 0.5]
}
set y 1500
set x 0
set x [latch $x $y VDD sen lstoren done ""  1 0.5]
set x [latch $x $y fail_d sen lstoren fail FAIL 2 1]
note [expr {$x - $step}] [expr {$y - 60}] {FAIL, 2/1 for 50 fF}
set x [nor $x $y {done_y SRCH REQ} DONE 3 1]
note [expr {$x - 3*$step}] [expr {$y - 60}] {DONE = done & ~SRCH & ~REQ, 3/1 for 50 fF}

# CODE MULTIPLEXER
set y 1800
row $y "CODE MULTIPLEXER" {SRCH already holds AUTO, so A = SRCH ? LC : AUTO ? K : D takes three
exclusive selects. A3 drives 290 um of nfet_01v8 switch gate (about 0.5 pF) and each
bit below half as much. The 6/3 driver gives a 1.0 to 1.6 ns rise over the corners.}
set x 0
set x [inv $x $y AUTO autob 1 0.5]
set x [nor2 $x $y autob SRCH selk 2 0.5]
set drivers {0 {0.84 0.42 1 1} 1 {1.5 0.75 1 1} 2 {3 1.5 1 1} 3 {6 3 2 1}}
foreach bit {0 1 2 3} {
  set y [expr {2100 + 300*$bit}]
  set x 0
  set x [aoi222 $x $y [list lc$bit SRCH k$bit selk D$bit autob] a${bit}n 3 1]
  lassign [dict get $drivers $bit] wp wn nfp nfn
  set x [inv $x $y a${bit}n A$bit $wp $wn $nfp $nfn]
  note [expr {$x - $step}] [expr {$y - 60}] "A$bit, $wp/$wn"
}

# SCHEMATIC
set out [open [file join $here ashen_tuner_keep.sch] w]
puts $out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $out [join $items \n]
close $out

# SYMBOL
set inputs {}
set outputs {}
foreach {name direction} $ports {
  if {$direction eq "in"} {lappend inputs $name} else {lappend outputs $name}
}
set rows [expr {max([llength $inputs], [llength $outputs])}]
set height [expr {20*$rows + 20}]
set top [expr {-$height/2}]
set out [open [file join $here ashen_tuner_keep.sym] w]
puts $out "v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format=\"@name @pinlist @symname\"
template=\"name=x1\"
}
V {}
S {}
E {}
B 4 -80 $top 80 [expr {$top + $height}] {}"
set lines {}
set boxes {}
foreach {name direction} $ports {
  if {$direction eq "in"} {
    set y [expr {$top + 20 + 20*[lsearch $inputs $name]}]
    lappend lines "L 4 -100 $y -80 $y {}" "T {$name} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    lappend boxes "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$name dir=in}"
  } else {
    set y [expr {$top + 20 + 20*[lsearch $outputs $name]}]
    lappend lines "L 4 80 $y 100 $y {}" "T {$name} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
    lappend boxes "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$name dir=$direction}"
  }
}
puts $out [join $lines \n]
puts $out [join $boxes \n]
puts $out "T {@symname} -70 [expr {$top - 20}] 0 0 0.25 0.25 {}
T {@name} -70 [expr {$top + $height + 5}] 0 0 0.25 0.25 {}"
close $out

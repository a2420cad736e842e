# yosys -c rtl/synth.tcl, from the project's root
yosys -import

set root [pwd]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set cell_spice [file join $kit spice sky130_fd_sc_hd.spice]
set out [file join $root build synth]
file mkdir $out

# SYNTHESIS
# The low-power cells (isolation, retention, level shifters) have other supply pins,
# and the whole logic sits on one switched supply, so they are left out.
read_verilog -sv [file join $root rtl ashen_tuner.sv]
synth -top ashen_tuner -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# Constants come from tie cells, and a port driven straight from another net gets a
# buffer, so that the netlist has no assign left to turn into SPICE.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

tee -o [file join $out stat.txt] stat -liberty $liberty
write_verilog -noattr -noexpr [file join $out ashen_tuner.v]

# SPICE NETLIST
# Each instance is written in the port order of its cell's subcircuit, with VPWR and VPB
# on VDDL and VGND and VNB on VSS.
proc spice_name {name} {
    set name [string trimleft [string trim $name] "\\"]
    return [string map {[ _ ] {} . _ $ _} $name]
}

# Each cell's port order and transistor subcircuit, from the kit's SPICE library
set cell_ports [dict create]
set cell_text [dict create]
set handle [open $cell_spice]
set current ""
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell ports]} {
        dict set cell_ports $cell [split [string trim $ports]]
        set current $cell
    }
    if {$current ne ""} {
        dict append cell_text $current "$line\n"
        if {[regexp {^\.ends} $line]} {
            set current ""
        }
    }
}
close $handle

set handle [open [file join $out ashen_tuner.v]]
set netlist [read $handle]
close $handle
if {[regexp {\massign\M} $netlist]} {
    error "synth: the netlist still holds an assign"
}

set supplies {VPWR VDDL VPB VDDL VGND VSS VNB VSS}
set used [dict create]
set lines {}
set count 0
foreach {whole cell instance connections} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $netlist] {
    set pins $supplies
    foreach {whole pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
        lappend pins $pin [spice_name $net]
    }
    # an output that nothing reads, such as the unused half of a tie cell
    foreach port [dict get $cell_ports $cell] {
        if {![dict exists $pins $port]} {
            lappend pins $port [spice_name "${instance}_$port"]
        }
    }
    if {![dict exists $cell_ports $cell]} {
        error "synth: no subcircuit for $cell"
    }
    set nodes {}
    foreach port [dict get $cell_ports $cell] {
        if {![dict exists $pins $port]} {
            error "synth: $instance leaves $cell port $port open"
        }
        lappend nodes [dict get $pins $port]
    }
    lappend lines "x[spice_name $instance] [join $nodes] $cell"
    dict set used $cell 1
    incr count
}

set ports {clk rst_n pd auto tune osc code_0 code_1 code_2 code_3 busy store write fail}
set handle [open [file join $out ashen_tuner.spice] w]
puts $handle "* ashen_tuner on sky130_fd_sc_hd, written by rtl/synth.tcl"
puts $handle "* Self-contained: the transistor subcircuits of the cells it uses follow, as the kit's"
puts $handle "* library at [file tail $cell_spice] writes them."
puts $handle ""
foreach cell [lsort [dict keys $used]] {
    puts -nonewline $handle [dict get $cell_text $cell]
}
puts $handle ""
puts $handle ".subckt ashen_tuner_cells [join $ports] VDDL VSS"
puts $handle [join $lines \n]
puts $handle ".ends ashen_tuner_cells"
puts $handle ""
puts $handle "* the logic's pins as the macro names them"
puts $handle ".subckt ashen_tuner CLK RSTN PD AUTO TUNE OSC CODE0 CODE1 CODE2 CODE3 BUSY STORE WRITE FAIL VDDL VSS"
puts $handle "xcells CLK RSTN PD AUTO TUNE OSC CODE0 CODE1 CODE2 CODE3 BUSY STORE WRITE FAIL VDDL VSS ashen_tuner_cells"
puts $handle ".ends ashen_tuner"
close $handle
puts "synth: $count cells written to [file join $out ashen_tuner.spice]"

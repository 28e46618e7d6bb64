yosys -import

set rtl   $::env(RTL)
set build $::env(BUILD)
set cdl   $::env(CDL)
set libs  [lsort [glob $build/lib/*.lib]]
set seq   [lsearch -inline -all $libs *SEQ*]
if {[llength $seq] != 1} { error "expected one sequential library in $build/lib, found [llength $seq]" }

# CELLS WITHOUT A SCHEMATIC NETLIST
set schematic [dict create]
set handle [open $cdl]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { dict set schematic $name 1 }
}
close $handle
set dont_use {}
foreach lib $libs {
    set handle [open $lib]
    set text [read $handle]
    close $handle
    foreach {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)} $text] {
        if {![dict exists $schematic $name]} { lappend dont_use -dont_use $name }
    }
}
puts "cells without a schematic netlist: [expr {[llength $dont_use] / 2}]"

# READ AND MAP GENERIC
foreach lib $libs { read_liberty -lib $lib }
read_verilog -sv $rtl
hierarchy -check -top serializer
synth -top serializer -flatten
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_N_} 01 -cell {$_DFF_PN0_} 01
splitnets
opt_clean

# FLOPS
# The reset synchroniser alone has an asynchronous reset, and it takes the kit's one cell with
# one (DFFASRHQNx1, set tied high). Every other flop keeps away from that cell.
select -set sync_flops t:\$_DFF_PN0_
select -assert-count 2 @sync_flops
dfflibmap -liberty $seq {*}$dont_use @sync_flops
select -assert-count 2 t:DFFASR*

# Flops that drive a port buffer are mapped to the Q-output cells so that no inverter follows them.
select -set port_flops c:u_*_port* %ci2 t:\$_DFF_P_ t:\$_DFF_N_ %u %i
dfflibmap -liberty $seq {*}$dont_use -dont_use DFFH*N* -dont_use DFFL*N* -dont_use *ASR* @port_flops
dfflibmap -liberty $seq {*}$dont_use -dont_use DFFHQx* -dont_use DFFLQx* -dont_use *ASR*
select -assert-none t:\$_DFF_*
select -assert-count 2 t:DFFASR*

# LOGIC
set liberty_args {}
foreach lib $libs { lappend liberty_args -liberty $lib }
abc {*}$liberty_args {*}$dont_use
opt_clean -purge
select -assert-none t:\$_*

# CLOCK TREE
# Three buffers stand in for the routed block's clock tree in front of every flop but the d
# registers. Each clkbufmap puts its buffer next to the sinks, which gives BUFx2, BUFx2, BUFx4f
# from the pin. clkbufmap also moves the d registers behind the tree with every other load of
# the pin, so they are put back on the pin's own net.
setattr -set clkbuf_sink 1 =DFF*/CLK
clkbufmap -buf BUFx2_ASAP7_75t_L Y:A
clkbufmap -buf BUFx2_ASAP7_75t_L Y:A
clkbufmap -buf BUFx4f_ASAP7_75t_L Y:A
foreach bit {0 1 2 3 4 5 6 7} { connect -port u_d_register_$bit CLK clk2g }
opt_clean
select -assert-count 3 t:BUF* c:u_* %d

# D PATH
# The pin drives the tree's first buffer and the eight d registers alone, and each register
# its own port buffer, the only cell on its d port.
select -assert-count 9 w:clk2g %co1 c:* %i
select -assert-count 8 w:clk2g %co1 c:u_d_register_* %i
select -assert-count 8 c:u_d_register_* %co2 c:u_d_port_* %i
select -assert-count 8 o:d %ci1 c:u_d_port_* %i

# REPORTS AND NETLIST
tee -o $build/stat.txt stat {*}$liberty_args
write_verilog -noattr $build/serializer_netlist.v
write_json $build/serializer.json

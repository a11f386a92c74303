# libraries and netlist, from STA_LIBRARIES and STA_NETLIST
foreach library [lsort [glob -directory $::env(STA_LIBRARIES) *.lib]] {
    read_liberty $library
}
read_verilog $::env(STA_NETLIST)
link_design reset_sync

# clocks
create_clock -name clk -period 10 [get_ports clk]
# the latch is open while hold_n is low, so hold_n is timed as a clock of clk's period
create_clock -name hold_n -period 10 [get_ports hold_n]
set_clock_transition 0.1 [all_clocks]

# ports
set_input_delay 2 -clock clk [get_ports {rst_n serial_in}]
set_output_delay 2 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

set sta_recovery_removal_checks_enabled 1

# reports
puts "### check_setup"
check_setup -verbose
puts "### max"
report_checks -path_delay max -group_path_count 100 -digits 3
puts "### min"
report_checks -path_delay min -group_path_count 100 -digits 3

# inventory of the library cells, their state ports and the role of every timing arc set
# The Tcl cannot ask whether a cell has a ff or latch group, and all_registers finds a flop only through
# its clock-to-output arcs, which a library without delay tables lacks. The Liberty reader makes every
# ff and latch state variable an internal port, so a cell with internal ports is taken as a flop or latch.
puts "### inventory"
foreach cell [get_lib_cells */*] {
    set state {}
    foreach port [get_lib_pins -of_objects $cell] {
        if {[get_property $port direction] == "internal"} {
            lappend state [get_name $port]
        }
    }
    puts "cell [get_name $cell] file [file tail [get_property $cell filename]] state [join $state ,]"
    foreach arcs [$cell timing_arc_sets] {
        puts "  arc [[$arcs from] name] [[$arcs to] name] [$arcs role]"
    }
}
puts "### end"

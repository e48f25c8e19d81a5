# OpenSTA run of wurc's nets. wurc/sta.py writes a prelude that sets liberty, verilog, top, sdc, calculator, spef,
# sdf and nets (a row a net: name, driver instance, input pin, output pin, load pins) and then sources this file.

read_liberty $liberty
read_verilog $verilog
link_design $top

# one calculator a process: OpenSTA 3.1.0 carries state across set_delay_calculator
set_delay_calculator $calculator
read_sdc $sdc
if {$spef ne ""} {
    read_spef $spef
}
if {$sdf ne ""} {
    read_sdf $sdf
}

foreach {net driver input output loads} $nets {
    # a driver arc left out of the Liberty is named, and its net is not timed
    set arcs [get_timing_edges -from [get_pins $driver/$input] -to [get_pins $driver/$output]]
    if {[llength $arcs] == 0} {
        puts "wurc-absent $net"
        continue
    }
    foreach load $loads {
        foreach edge {rise fall} {
            puts "wurc-path $net $load $edge"
            report_checks -unconstrained -${edge}_to [get_pins $load] -fields {slew} -digits 6
        }
    }
}
puts "wurc-end"

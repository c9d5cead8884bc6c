# ----------------------------------------------------------------------------
# delay.tcl   worst delays of rosum_fa_1 and its kit mapping
# ----------------------------------------------------------------------------
# Run from the project root: sta -no_init -exit blocks/fa_mapping/delay.tcl
# Both designs see the datasheet point (input slew 96.6 ps, 23.4 fF on each
# output) at the typical corner, so both are read by one method. Arrivals are
# in the time unit of the first Liberty read, 1 ns for the kit's.

set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $kit
read_liberty lib/rosum_typ_1p20V_25C.lib

# each link takes the netlist, so it is read again for the second design
foreach design {fa_rosum fa_kit} {
    read_verilog blocks/fa_mapping/fa_mapping.v
    link_design $design
    set_input_transition 0.0966 [get_ports {A B C}]
    set_load 0.0234 [get_ports {SUM COUT}]
    foreach from {A B C} {
        foreach to {SUM COUT} {
            foreach edge {rise fall} {
                set paths [find_timing_paths -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to]]
                foreach path $paths {
                    set arrival [get_property [lindex [get_property $path points] end] arrival]
                    puts [format "%s %s %s %s %.1f" $design $from $to $edge [expr {1e3 * $arrival}]]
                }
            }
        }
    }
}

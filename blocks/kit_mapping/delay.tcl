# ----------------------------------------------------------------------------
# delay.tcl   worst delays of rosum cells and their kit mappings
# ----------------------------------------------------------------------------
# Run from the project root: sta -no_init -exit blocks/kit_mapping/delay.tcl
# Every design sees the datasheet point (input slew 96.6 ps, 23.4 fF on each
# output) at the typical corner, so each pair is read by one method. Arrivals
# are in the time unit of the first Liberty read, 1 ns for the kit's.

set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $kit
read_liberty lib/rosum_typ_1p20V_25C.lib

set designs {
    fa_rosum    {A B C} {SUM COUT}
    fa_kit      {A B C} {SUM COUT}
    maj3_rosum  {A B C} {X}
    maj3_kit    {A B C} {X}
    xnor2_rosum {A B}   {Y}
    xnor2_kit   {A B}   {Y}
    ha_rosum    {A B}   {SUM COUT}
    ha_kit      {A B}   {SUM COUT}
    lcafa3_rosum {A B C} {SUM COUT}
    lcafa3_kit   {A B C} {SUM COUT}
}

# each link takes the netlist, so it is read again for every design
foreach {design inputs outputs} $designs {
    read_verilog blocks/kit_mapping/mapping.v
    link_design $design
    set_input_transition 0.0966 [get_ports $inputs]
    set_load 0.0234 [get_ports $outputs]
    foreach from $inputs {
        foreach to $outputs {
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

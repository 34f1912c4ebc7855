set results $::env(REIMON_RESULTS)
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(REIMON_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# slack
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_scene $corner max] * 1e9}]]"
    puts "hold_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_scene $corner min] * 1e9}]]"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}
report_checks -path_delay max -scenes slow -digits 3
report_checks -path_delay min -scenes fast -digits 3
report_checks -path_delay max -from [get_clocks mon_clk] -to [get_clocks clk_ref] -scenes slow -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# gray bus
# Cells between a mon_clk register's output and a clk_ref register's input, on every endpoint
# of the crossing.
set gray_paths 0
set gray_cells [dict create]
foreach path_end [find_timing_paths -from [get_clocks mon_clk] -to [get_clocks clk_ref] \
        -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    incr gray_paths
    set data {}
    foreach pin [lreverse [[$path_end path] pins]] {
        if {[get_property $pin is_register_clock]} {
            set data {}
        } else {
            lappend data $pin
        }
    }
    foreach pin [lrange $data 1 end-1] {
        dict set gray_cells [get_full_name [$pin instance]] 1
    }
}
puts "gray_bus_paths = $gray_paths"
puts "gray_bus_cells = [dict size $gray_cells]"

# antennas
puts "antenna_violations = [check_antennas]"

# cells
set block [ord::get_db_block]
set counts [dict create cells 0 flip_flops 0 clock_gates 0 clock_buffers 0 clock_loads 0 \
    hold_cells 0 antenna_diodes 0 taps 0 fill 0]
set area 0.0
set micron [$block getDbUnitsPerMicron]
set hold_places {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set master_name [$master getName]
    set type [$master getType]
    if {$type == "CORE_SPACER" || [string match sg13g2_fill_* $master_name] || [string match sg13g2_decap_* $master_name]} {
        dict incr counts fill
        continue
    }
    if {$type == "CORE_WELLTAP"} {
        dict incr counts taps
        continue
    }
    dict incr counts cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    set name [$inst getName]
    if {[string match sg13g2_antenna* $master_name]} {
        dict incr counts antenna_diodes
    } elseif {[string match sg13g2_*df* $master_name]} {
        dict incr counts flip_flops
    } elseif {[string match sg13g2_*gcp* $master_name]} {
        dict incr counts clock_gates
    } elseif {[string match clkbuf* $name]} {
        dict incr counts clock_buffers
    } elseif {[string match clkload* $name]} {
        dict incr counts clock_loads
    } elseif {[string match hold* $name]} {
        dict incr counts hold_cells
        foreach iterm [$inst getITerms] {
            if {[$iterm isOutputSignal]} {
                set net [$iterm getNet]
                foreach sink [$net getITerms] {
                    if {[$sink isInputSignal]} {
                        lappend hold_places "[$sink getInst] [[$sink getInst] getName]/[[$sink getMTerm] getName]"
                    }
                }
            }
        }
    }
}
dict for {key value} $counts {
    puts "$key = $value"
}
puts "cell_area_um2 = [format %.1f $area]"
foreach place $hold_places {
    puts "hold cell drives [lindex $place 1]"
}

# die
set die [$block getDieArea]
puts "die_width_um = [format %.2f [expr {double([$die dx]) / $micron}]]"
puts "die_height_um = [format %.2f [expr {double([$die dy]) / $micron}]]"

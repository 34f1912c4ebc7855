set results $::env(REIMON_RESULTS)
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The timing SDC holds mon_clk at the ring's top for timing. Power takes the running rate,
# 600 MHz over 8.
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name mon_clk -period [expr {8000.0 / 600.0}] [get_ports mon_clk]
set_propagated_clock [all_clocks]

if {[info exists ::env(REIMON_VCD)]} {
    read_vcd -scope $::env(REIMON_VCD_SCOPE) $::env(REIMON_VCD)
    report_activity_annotation
}
report_power -digits 5


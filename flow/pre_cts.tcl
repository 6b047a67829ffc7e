# Sequencer clock before CTS

# Leave clk_div without a tree
# The block holds 15 flops and one clock gate. A tree puts buffers on both sides of the gate and then
# delays the pd synchroniser to match, which made clk_en settle 1.18 ns after clk_div at slow, past the
# 0.88 ns that the full-rate gate's capture allows.
set_cts_config -skip_nets {clk_div}

# Drive the gated clock from a stronger AND
# An and2_1 drives the 13 gated flops with a 0.35 ns slew at slow, which slows their clock-to-output.
set driver [lindex [get_pins -of_objects [get_nets clk_gated] -filter "direction == output"] 0]
if {$driver eq ""} {
    error "pre_cts: no driver found for clk_gated"
}
set gate [get_cells -of_objects $driver]
set strong [lindex [get_lib_cells */sg13g2_and2_2] 0]
puts "pre_cts: [get_full_name $gate] to [get_name $strong]"
replace_cell $gate $strong

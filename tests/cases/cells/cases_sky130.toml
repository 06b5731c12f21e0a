kind = "analog"
kit = "sky130"

[library]
cells = [
    "cascode_min_L", "cascode_min_L_abut",
    "array_one_bit", "array_one_bit_abut",
    "array_six_bits_noring", "array_six_bits_noring_abut",
    "finger_min_pfet", "finger_min_pfet_abut",
    "mirror_cascoded_least_L", "mirror_cascoded_least_L_abut",
    "mirror_plain_rows_noring", "mirror_plain_rows_noring_abut",
    "mirror_cascoded_short_L", "mirror_cascoded_short_L_abut",
    "ring_none_nfet_ab", "ring_none_nfet_ab_abut",
    "ring_none_pfet_long", "ring_none_pfet_long_abut",
    "ring_none_quad_min", "ring_none_quad_min_abut",
    "ring_none_tall_nfet", "ring_none_tall_nfet_abut",
    "ring_none_tall_pfet", "ring_none_tall_pfet_abut",
    "latchup_pair_rows", "latchup_pair_rows_abut",
    "latchup_rows_noring", "latchup_rows_noring_abut",
    "latchup_cascode_limit", "latchup_cascode_limit_abut",
    "centroid_three_letters", "centroid_three_letters_abut",
    "latchup_quad_rows", "latchup_quad_rows_abut",
    "npc_staggered_quad", "npc_staggered_quad_abut",
    "npc_staggered_row_L0p215", "npc_staggered_row_L0p215_abut",
    "npc_staggered_row_L0p23", "npc_staggered_row_L0p23_abut",
    "npc_staggered_row_L0p245", "npc_staggered_row_L0p245_abut",
]
layout = "build/cases/sky130A/{cell}.gds"
schematic = "build/cases/sky130A/{cell}.spice"

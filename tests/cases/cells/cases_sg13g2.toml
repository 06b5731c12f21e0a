kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [
    "cascode_min_L", "cascode_min_L_abut",
    "array_six_bits", "array_six_bits_abut",
    "finger_0p33_L0p13", "finger_0p33_L0p13_abut",
    "finger_0p33_L0p5", "finger_0p33_L0p5_abut",
    "finger_0p33_pmos", "finger_0p33_pmos_abut",
    "finger_0p35_L0p5", "finger_0p35_L0p5_abut",
    "finger_0p40_L0p5", "finger_0p40_L0p5_abut",
    "finger_0p50_L0p5", "finger_0p50_L0p5_abut",
    "mirror_cascoded_least_L", "mirror_cascoded_least_L_abut",
    "mirror_cascoded_rows_noring", "mirror_cascoded_rows_noring_abut",
    "mirror_cascoded_short_L", "mirror_cascoded_short_L_abut",
    "ring_none_nmos_long", "ring_none_nmos_long_abut",
    "ring_none_quad_min", "ring_none_quad_min_abut",
    "ring_none_tall_pmos", "ring_none_tall_pmos_abut",
    "latchup_array_rows", "latchup_array_rows_abut",
    "wide_dummy_strap", "wide_dummy_strap_abut",
    "latchup_cascode_limit", "latchup_cascode_limit_abut",
    "centroid_three_letters", "centroid_three_letters_abut",
]
layout = "build/cases/ihp-sg13g2/{cell}.gds"
schematic = "build/cases/ihp-sg13g2/{cell}.spice"

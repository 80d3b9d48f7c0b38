# Shared numbers that make our cells abut the kit's.
# Each value was read from sg13g2_stdcell as installed (sg13g2_stdcell.gds and
# sg13g2_stdcell.lef); the kit shape it matches is named beside it.

namespace eval template {
    # CoreSite, SIZE 0.48 BY 3.78 in sg13g2_stdcell.lef
    variable site 0.48
    variable height 3.78

    # VDD and VSS pin rectangles of sg13g2_inv_1 (Metal1, 0 -0.22 1.44 0.22 and 0 3.56 1.44 4)
    variable rail_width 0.44

    # Activ tap strips of sg13g2_inv_1 (0 -0.15 1.44 0.15 and 0 3.63 1.44 3.93)
    variable ptap_y {-0.15 0.15}
    variable ntap_y {3.63 3.93}

    # Cont on the taps of sg13g2_inv_1, one a site (0.16 -0.08 0.32 0.08, pitch 0.48)
    variable tap_cut_offset 0.16

    # pSD of sg13g2_inv_1 (-0.07 -0.18 1.51 0.18 and -0.07 1.76 1.51 3.6)
    variable psd_tap_y {-0.18 0.18}
    variable psd_pmos_y {1.76 3.60}
    variable psd_overhang 0.07

    # NWell of sg13g2_inv_1 (-0.24 1.75 1.68 4.17)
    variable nwell_y {1.75 4.17}
    variable nwell_overhang 0.24

    # Metal1 pins sit on the Metal2 pitch (Metal2 PITCH 0.48 in sg13g2_tech.lef)
    variable pin_pitch 0.48
}

proc template::width {sites} {
    variable site
    return [expr {$sites * $site}]
}

# Characterisation grid and settings, read by lintel::char

namespace eval lintel::settings {
    # CLK slew axis as shares of its last point, which is half the slowest CLK slew
    # that divides; pulse-width tables use the first, middle and last of these
    variable slew_shares {0.04 0.12 0.27 0.55 1.0}
    variable pulse_shares {0.04 0.27 1.0}

    # Q load axis (pF); the last point is the max_capacitance
    variable loads {0.001 0.005 0.015 0.04 0.1}

    # slew bench: 20 ps, then 1.5 times longer, at most 8 steps
    variable slew_start 20e-12
    variable slew_factor 1.5
    variable slew_steps 8

    # pulse-width search: step by 1.25 times until a pass and a fail bracket it
    # (at most 6 steps), then 4 bisections
    variable pulse_guess 100e-12
    variable pulse_factor 1.25
    variable pulse_steps 6
    variable pulse_bisections 4

    # a Q level is good within this share of VDD from its rail
    variable level_share 0.1
}

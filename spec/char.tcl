# Characterisation grid and rate-search settings, read by lintel::char, lintel::fmax
# and lintel::fmin

namespace eval lintel::settings {
    # CLK slew axis as shares of its last point, which is half the slowest CLK slew
    # that divides; pulse-width tables use the first, middle and last of these
    variable slew_shares {0.04 0.12 0.27 0.55 1.0}
    variable pulse_shares {0.04 0.27 1.0}

    # Q load axis (pF); the last point is the max_capacitance
    variable loads {0.001 0.005 0.015 0.04 0.1}

    # Fastest Q edge (20 to 80 %, s) that the arc bench resolves, at every load: under the
    # fastest Q transition in our Liberty (tspc_div2_x1's fall at tt, 14.8 ps at 1 fF).
    # The arc bench's step limit is a fifth of the faster of this and the CLK ramp, and
    # lintel::char stops where a cell makes a faster edge. A limit that grew with the
    # load (12 ps and 1.4 ps a fF) put internal energies at 40 and 100 fF up to 4.2 % off
    # the 0.9731 ps limit, past the 2 % band (README, section Characterisation).
    variable q_edge 14e-12

    # slew bench: 20 ps, then 1.5 times longer, at most 12 steps (2.6 ns)
    variable slew_start 20e-12
    variable slew_factor 1.5
    variable slew_steps 12

    # pulse-width search: step by 1.25 times until a pass and a fail bracket it
    # (at most 6 steps), then 4 bisections; a 2/3 cell is searched at each MC level and
    # keeps the wider width
    variable pulse_guess 100e-12
    variable pulse_factor 1.25
    variable pulse_steps 6
    variable pulse_bisections 4

    # Short phases in a row of the periodic pulse runs, entered from each state; a width
    # keeps the wider of the single-pulse search and these runs, stepped up from it by
    # the pulse factor and bisected as often. With MC high at tt and 384.4 ps CLK slew,
    # low phases of 150.9 ps kept the divide by 3 of tspc_div23_x1 as one short pulse
    # and lost it in a row, because each recharges YA and YB only part of the way.
    variable pulse_train 12

    # Fastest internal edge (s) that the pulse benches resolve. Their step limit is a
    # fifth of the fastest of this, the CLK ramp and the short pulse. At tt and 233.5 ps
    # CLK slew, tspc_div2_x1 passes a low pulse from 129 ps and fails it at 128 ps with
    # this limit (3.95 ps) as with 0.197 ps steps, and Q after the pulse lies within 5 mV
    # of the 0.197 ps runs' level.
    variable pulse_edge 20e-12

    # a Q level is good within this share of VDD from its rail
    variable level_share 0.1

    # Master nets of the static cells. The start key gives the levels with CLK low,
    # where the master follows D and so holds the next state; with CLK high it holds
    # the present one, so the leakage operating point with CLK high takes them inverted.
    variable master_nets {
        c2mos_div2_x1 {x1_m x1_mb}
        tgms_div2_x1 {x1_m x1_mb}
    }

    # Nets of the Q-high leakage state where inverting the power-up nets would give a
    # state that the cell never reaches: tspc_div23_x1 takes state 10, not 11.
    variable high_nets {
        tspc_div23_x1 {AN 0 BN vdd}
    }

    # MC setup and hold of the 2/3 cells, over the CLK slews and the MC slews of the
    # pulse-width axis. The first search of a row starts at its guess, the others from
    # their neighbour. Each moves up by 10 ps, doubled after each move, until a value
    # works, then down by 10 ps until one fails (at most 12 moves each way), and bisects
    # that step to 1 ps (at most 10 times). The guesses, for each kind and MC edge, lie
    # on the side that works at the fastest slews of tspc_div23_x1.
    variable constraint_guess {setup_rise 30e-12 setup_fall 100e-12 hold_rise 40e-12 hold_fall -30e-12}
    variable constraint_step 10e-12
    variable constraint_steps 12
    variable constraint_resolution 1e-12
    variable constraint_bisections 10

    # Fastest BN fall (20 to 80 %, s) that the constraint bench resolves: under the
    # fastest in its reference runs, 26.0 ps (tspc_div23_x1 at tt, CLK slew 15.4 ps, runs
    # tspc_div23_x1-tt-reference-slew15.3773-mcslewM-offset0).
    # Its step limit is a fifth of the fastest of this and the CLK and MC ramps, and
    # lintel::char stops where a reference run falls faster.
    variable bn_edge 20e-12

    # A run that must load B with 1 may let BN fall this share later than with MC held
    # high, the usual 10 % push-out
    variable constraint_pushout 0.1

    # fmax search (GHz): from the cell's floor rate at the corner, or 2 GHz for a cell
    # with no floor row; the start is halved at most 3 times until the cell divides,
    # then the rate steps up by 5 % (at most 20 steps) and the last step is bisected 3 times
    variable fmax_new 2.0
    variable fmax_halvings 3
    variable fmax_factor 1.05
    variable fmax_steps 20
    variable fmax_bisections 3

    # fmin search (GHz): down by decades from 100 MHz, at most 6, then 2 bisections
    variable fmin_start 0.1
    variable fmin_decades 6
    variable fmin_bisections 2
}

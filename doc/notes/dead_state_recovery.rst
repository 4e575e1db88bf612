Dead-state recovery
===================

With both ramps above the trip point, q and qb are both low, both steering switches conduct
and neither reset acts. A slow NOR of the latch outputs (det) detects this state.

The first detector drove the ramp resets from det directly. It was a linear negative-feedback
loop around the dead state: at ff, 85 C and 1.89 V with passives high it rested where its
pull-down matched the input current, with q, qb and det near 0.6 V. Three detector changes
that kept the direct drive failed at other corners.

The detector now acts through logic. det drives an inverter, and a weak pfet from that
inverter's output holds det high once it has passed the threshold. The inverter sets a
stretch node at once, a long nfet discharges it in 20 to 50 ns, and two inverters turn it into
recover, which resets both ramps and holds qb low. The latch therefore leaves with q high and
ramp 2 charging.

Two intermediate versions failed in core_handoff started from q high, qb low and both ramps at
the rail, at ff, 85 C with passives high:

1. det, held by the pfet, still drove the resets directly. The core settled near the trip
   point with det below the inverter's threshold, so the hold never engaged.
2. recover followed det without the stretch. q rose while ramp 2's node was pulled down, det
   fell within 5 ns, and the bank behind Rz, still at 1.07 V, pulled ramp 2 back above the trip
   point. The stretch keeps recover on until both banks are discharged.

core_handoff now starts the core from each of the four levels of q and qb with both ramps and
banks at the rail and at the trip point, besides the upset, and prints recovered = 1 only when
all nine cases resume hand-offs. The row dead_state_recovery holds it at every corner, and
dead_state_recovery_mismatch over 8 fixed-seed samples at tt.

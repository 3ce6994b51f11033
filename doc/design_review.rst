Design review
=============

Findings R1 to R8 come from reading the plan and recomputing its budgets before any circuit
existed, and a second reading of the plan and the specification added three cases (C1 to C3). Each line gives the failing case, its severity, the fix
and the run that covers it now. Status figures are from the schematic, from
``signoff run signoff/morrow_quad.toml``. Corners and mismatch are still open, so a row that holds
at tt but not everywhere says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The Z12 output resistance loads node A. With uncascoded copies (ro 50 to 100 kOhm) the
       gain at 0.5 MHz falls to 0.65 to 0.81 and the second harmonic reaches -37 dBc.
     - misses gain_low and thd
     - Cascoded NMOS sinks and PMOS sources on every X and Z branch, C of 5.1 pF so that R is
       near 6.4 kOhm.
     - Row node_a_resistance (zout bench): 92 R at tt, 87 R at fast. gain_low met at every
       corner (0.978 worst). thd met at tt and slow, missed at fast (pending).
   * - R2
     - The transmission gates lose their overdrive at the slow corner, so segments return for
       part of each cycle.
     - misses thd, trim_step and phase at slow
     - Fixed part at node A, switched segments at the X2 end, PMOS input pair with VCM near
       0.40 V. The kit's thresholds are lower than the plan assumed, which leaves the NMOS side
       of each gate about 0.15 V of overdrive at ss, -40 C and 1.08 V.
     - thd, trim_step and phase met at slow. The crossing runs are not done yet (pending).
   * - R3
     - out_mirror has no VCM port, so S sits 170 mV away from X1 and X2.
     - degrades gain margin
     - out_mirror takes VCM and holds S with its own two-stage loop.
     - Rows dc_x1, dc_x2 and dc_s (dc_align bench): under 0.15 mV at every corner without
       mismatch.
   * - R4
     - The follower loops close inside the leaves, so no bench can open them.
     - blocks three stability rows
     - FB port on ccii_do and out_mirror, VCMFB port on quad_bias, joined in the macro. The
       stability deck has its own copy of the wiring with a Tian probe in each of those nets.
     - stability_x1, x2 and vcm met at every corner (58 degrees worst, x1 at fast).
   * - R5
     - The reference current keeps flowing in power-down.
     - misses powerdown_current
     - A series switch opens IREF while PD is high. The benches model the reference as a PMOS
       mirror from VDD.
     - powerdown_current met at every corner at 85 C (0.24 uA worst). The planted fault
       powerdown_shunt_clamp is caught by this row.
   * - R6
     - The trim range ignores Rx2 and the drift of the gates' resistance, so the slow code
       falls off the end.
     - misses trim_margin at slow
     - Gates scaled with bit weight, so carries stay exact. The gates are near 10 % of their
       segment at tt.
     - trim_margin met at tt (14) and slow (3), missed at fast (0, pending). Wider gates were
       tried and move the fast code to 23, but cost gain at 20 MHz (doc/failures.rst).
   * - R7
     - A 100 kOhm shunt at the excitation moves node A by about 40 mV in DC.
     - degrades margin
     - The excitation is modelled with 1 MOhm and 1 pF, as a cascoded DAC.
     - Every bench includes tb/surroundings.spice. Node A sits 2.6 mV above VCM in the tt
       operating point at code 16.
   * - R8
     - A 32-code transient search repeated in every bench takes CI past 30 minutes on 2 cores.
     - CI time
     - 32 AC points at 5 MHz, then transients at the chosen code and its neighbours only.
     - The whole sign-off run takes 78 s on 8 cores (520 CPU-seconds).
   * - C1
     - Stepping the code with alterparam needs a reset, which can draw the kit's mismatch again,
       so each code and each confirming transient would see another chip.
     - corrupts phase_mismatch and trim_step_mismatch
     - The search steps the code with ``alter`` on the TRIM sources and never resets, so one
       sample is one set of devices from the first AC point to the last transient.
     - An ngspice run of the macro with the header of tt mismatch sample 3 gave -91.8428 degrees
       at code 16 before a reset, after a reset, and after alterparam with a reset, because the
       header's fixed seed makes the kit draw the same devices again. So the case does not hold
       as stated here, and the search keeps to ``alter`` anyway. trim at 10 fixed seeds: phase
       -90.55 to -89.48 degrees, steps up to 1.60 degrees.
   * - C2
     - The loop that holds S at VCM has no break port and no stability check.
     - hides an unstable fourth loop
     - out_mirror has an FB port, joined to S in the macro and probed in the stability deck.
       Its loop did oscillate in the first macro (doc/failures.rst).
     - Own row stability_mirror, at least 45 degrees: 74 degrees worst (fast).
   * - C3
     - Nothing defines how a burst ends, so PD can stay low or READY stay high between bursts.
     - misses powerdown_current in use
     - quad_ctrl takes the burst request as a level held for the whole burst. When it falls,
       or in reset, PD rises and READY falls at once.
     - Not built yet. The rule and a bench with two bursts and an aborted wake-up stand in
       signoff/pending under quad_ctrl.
